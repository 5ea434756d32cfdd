# Whole dsm deck stops at 212.5 us with the new phase generator

Seen: `signoff sim` of bench dsm (benches/dsm.py, 351 us, reltol 1e-4),
tt, 2026-12-24, with the dsmclk of notes/dsmclk-sim-cost.md: "timestep too
small; time = 0.0002125 ... trouble with node vbg", at a rising clock edge
in the second frame (cycle 22 of 160), after about 29 CPU-minutes. The cut
deck ran through 30 us at tt, slow and fast.

Cause: not found. The same message stops the deck with the old cells at
reltol 1e-3 (2.8 us) and in a run with conv held high (12 us, reltol 1e-4),
and with the new cells at reltol 1e-3 (4.8 us), 3e-4 (11 ns) and trtol 20
(10.5 us): vbg's convergence fails at edges that are not always the
phase generator's. The old cells' whole run, started at the same time, was
stopped by signoff at its 30-minute limit before the end, so whether it
passes 212.5 us is not known.

Fix: open.
