# trim_drift lost samples to its chain of operating points

Seen: the CI script on commit 6f6363c (extracted core, 2026-12-24): three of
six trim_drift runs at the slow corner gave no value ("Transient op failed,
timestep too small" after gmin and source stepping failed), so the row
conveyor_offset_hot went unmeasured. The bench ran eight operating points in
a row, one for each step of its search.

Tried: a 1 Tohm shunt on every node (`.option rshunt=1e12`). Slow then
converged in six of six, and fast failed in six of six at its first
operating point.

Cause: each operating point starts from nothing in a circuit with a
self-biased reference, latches and high-impedance nodes; which start finds
the solution changes with the netlist's form.

Fix: the search runs as one transient from a supply ramp (stop, alter,
resume every 5 us; the output settles to seven digits within 2 us), and the
hot reading as a second transient at 125 C. A step on a trim input stopped
one slow sample ("timestep too small" on inp), so the stepped inputs reach
the channel through 100 kohm and 20 fF (2 ns edges). Six samples at tt, slow,
fast, ss_cold_3v6 and ff_hot_3v0 all ran; the figures agree with the
operating points' where those converged (slow sample 4: 0.23709 against
0.23712 mV).
