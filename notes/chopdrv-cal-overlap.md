# Chopper sets overlapping when cal moves

Seen: chopdrv bench, tt, first drivers with one gate net a phase: when cal fell the
short's gate crossed its turn-off level 50 ps after an outer leg's gate crossed its
turn-on level (sc inverter 1u/2.5u on a lighter path than the so1 NAND, but its gate
swings 1.9 V to turn off where so1 swings 1.4 V to turn on). With cal rising in
phase 2 the inner set overlapped by 270 ps and the outer demodulator by 63 ps: the
"or cal" NOR reaches the turn-on level before the "and not cal" NAND path reaches
the turn-off level, so inp met inn through so2, the inner set and ca/cb.

Cause: break-before-make between cal and chopping rested on gate counts alone,
which do not fix the crossing order.

Fix: interlocks. The outer set is enabled by en = not (cal or sc) and the short is
cal and not so1 and not so2 (NAND3 on the dummy nets); the inner set and the outer
demodulator each take the other phase's complement (OAI21 for the straight phase,
NAND3 for the crossed one). At tt: cal falling 0.30 ns, cal rising 0.38 ns, chopping
edges unchanged (non-overlap 21.5 ns, legs within 6-7 ps).
