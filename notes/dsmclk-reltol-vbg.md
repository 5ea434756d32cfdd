# reltol 1e-3 in the modulator deck still stops at vbg

Seen: dsm deck with the new dsmclk, tt, 2026-12-24, each option added after
the deck's own: reltol 1e-3 stops at 4.81 us ("timestep too small, trouble
with node vbg"), and the same with itl4=100, gmin=1e-11 or maxord=2, at
2.29 us with abstol 1e-10, at 2.28 us with chgtol 1e-13, at 2.74 us with
the sparse solver instead of KLU; reltol 3e-4 stops at 11 ns, trtol 20
(reltol 1e-4) at 10.51 us. reltol 2e-4 runs through 30 us: 588 points a
cycle instead of 738 and 16% fewer iterations, the same bits, v1 within
15 uV and v2 within 0.15 mV over cycles 18 to 28.

Cause, not settled: at 4.81 us no phase moves (p1 family on since 3 us,
vddc 1.58 V, vddd 0.58 V); the OTAs are starting up (tail 7 to 56 mV,
folding nodes fn, fp jumping from 0.55 to 1.4 V in the last 30 points) and
the comparator regenerates slowly under a held strobe. The phase overlap
was one cause (notes/dsmclk-powerup-overlap.md), not the only one.

Fix: none in dsmclk. The deck keeps reltol 1e-4; reltol 2e-4 is untried
over the whole deck and at slow and fast.
