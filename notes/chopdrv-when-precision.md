# meas WHEN keeps 10 ps at 20 us

Seen: the first chopdrv.meas read every skew as 0, 10 or 550 ps and a cal gap of
-0.05 ns.

Cause: ngspice stores a meas result with seven significant digits, so an absolute
crossing time near 21 us keeps only 10 ps.

Fix: each crossing is read from its edge with `trig at=<edge> targ ...`, a small
difference that keeps its digits (5.6 ps read 10 ps before). The crossing must lie
within 60 ns of the edge, or the run stops.
