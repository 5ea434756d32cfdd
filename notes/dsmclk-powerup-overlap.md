# Both phase families on while vddc ramps

Seen: dsm deck, tt, 2026-12-24, supplies ramped over 10 us from 0 (uic).
From 1.7 to 2.4 us (vddc 0.55 to 0.8 V) p1 and p2 both sat at vddc while
go1, go2, p1e and p2e were at vss: 0.65 us with both above 0.3 V, so vbg
was shorted to vss through the reference capacitors' bottom-plate
switches. With reltol 1e-3 the deck stopped there ("timestep too small,
trouble with node vbg", 2.80 us).

Cause: p1 and p2 came from the lag nodes through three inverters. The lag
nodes start at vss and charge through 4 um channels that barely conduct
below 1 V, so with lag at vss the chain drove p1 and p2 high whatever the
enables said.

Fix: no delay node on the phase path; p1 and p2 follow p1e and p2e, which
follow the enable NANDs. The only delay nodes, ok1 and ok2, start at vss,
which blocks both enables. Same deck: p1 and p2 stay at vss to 2.75 us and
the p1 family comes on alone at 3 us; no instant with both above 0.3 V.
