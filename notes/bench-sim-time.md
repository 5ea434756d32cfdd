# chan over its time budget, and the t = 0 operating point

Seen: the CI script on commit 50eb46f (clean clone, 2026-12-23) took 6 to 11 min a chan run
with eight runs on eight cores, and signoff noted that chan's operating
point at t = 0 converged only through ngspice's transient fallback.

Cause: the supplies start at 0 V, where the operating point has nothing to
hold on to, and the 1 ns clock edges every 0.5 us set most of the time
points.

Fix: the benches that ramp from 0 V start with `uic` (all nodes at 0 V, as the
ramp says). reltol 3e-4 was tried and dropped. chan at tt, sample 1, both with uic: reltol
1e-4 took 6 min 40 s and read vos_res 6.807 uV, cmrr 96.73 dB; reltol 3e-4
took 5 min 32 s and read 6.820 uV, 96.72 dB. Commit 50eb46f without uic read 6.807 uV.

Then the CI script on commit 15ee331 (reltol 3e-4) lost two of six cmrr_sig
runs at slow: "timestep too small" on inp at an outer chopper edge (20 or
40 us). The same deck, slow sample 4, runs through at reltol 1e-4 (122.2 dB)
and fails at 3e-4 with or without uic, so reltol is back at 1e-4. A chan run
stays near 6.7 min on one core at tt; the 6-minute aim is not met.
