# chan over its time budget, and the t = 0 operating point

Seen: run B (CI script, clean clone, 2026-12-23) took 6 to 11 min a chan run
with eight runs on eight cores, and signoff noted that chan's operating
point at t = 0 converged only through ngspice's transient fallback.

Cause: the supplies start at 0 V, where the operating point has nothing to
hold on to, and the 1 ns clock edges every 0.5 us set most of the time
points.

Fix: the benches that ramp from 0 V start with `uic` (all nodes at 0 V, as the
ramp says), and reltol is 3e-4. chan at tt, sample 1, both with uic: reltol
1e-4 took 6 min 40 s and read vos_res 6.807 uV, cmrr 96.73 dB; reltol 3e-4
took 5 min 32 s and read 6.820 uV, 96.72 dB. Run B without uic read 6.807 uV.
