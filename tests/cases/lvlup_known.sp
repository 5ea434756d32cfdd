lvlup measurement known-answer deck
* ============================================================================
* lvlup_known.sp : known edges and currents through lvlup.meas
* ============================================================================
* y rises 10 ns and falls 20 ns after a; the held node reads 10 uA, then
* -30 uA (margin 4); static draw 5 + 1 nA input low, 7 + 2 nA input high.

vdd    vdd    0  3.3
vddd   vddd   0  1.2
va     a      0  pwl(0 0 1u 0 1.001u 1.2 2u 1.2 2.001u 0)
vy     y      0  pwl(0 0 1.010u 0 1.011u 3.3 2.020u 3.3 2.021u 0)

vfna   nfa    0  0
ifna   0      nfa  pwl(0 10u 1.5u 10u 1.501u -30u)

idd    vdd    0  pwl(0 5n  1.2u 5n  1.201u 7n)
iddd   vddd   0  pwl(0 1n  1.2u 1n  1.201u 2n)

.tran 1n 3u

.include $ROOT/benches/lvlup.meas
.end
