# Measure results read as figures

Seen: lvlup bench, slow at vdd 3.6 V: `signoff sim` listed vdd_v, i_pmos, ia_lo and the
other intermediate measures beside the four figures.

Cause: ngspice prints every `meas` result as `name = value`, the form of a figure.

Fix: every `meas` line in the measurement files ends in `> /dev/null`; only the
`echo` lines print figures. A failed measure still reports on stderr, so a run
with a missing node still fails.
