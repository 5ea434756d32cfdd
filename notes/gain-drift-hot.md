# The channel's gain falls above 90 C

Seen: bench gain_drift (benches/gain_drift.sp, mid-code, the gain at
-40 C and at 125 C in one run), 2026-12-25, working tree of commit 4393f13
with the bench added (committed as 7d24729): gain_drift_pct -0.140 at tt, -0.087 at slow and
-0.335 at fast, against at most 0.05 in either direction. 52, 52 and 49
user s a run. The cold and hot gains at tt (25.864 and 25.852 dB) are the
gain bench's own at -40 and 125 C in the CI run of 2a5152a.

Breakdown, model bench at tt at -40, 27, 90 and 125 C (`signoff sim
signoff/tsia.toml model --corner tt --at temp=-40,27,90,125`, 2026-12-25):

| temp (C) | Rx (ohm) | 2 Rx / Ri | settling loss | DC gain, model (dB) | chopped, model (dB) | chopped, transistors (dB) |
|---|---|---|---|---|---|---|
| -40 | 1.58 | 0.128% | 1.817% | 26.009 | 25.850 | 25.864 |
| 27 | 1.80 | 0.144% | 1.763% | 26.008 | 25.854 | 25.867 |
| 90 | 2.36 | 0.186% | 1.784% | 26.005 | 25.849 | 25.863 |
| 125 | 3.55 | 0.279% | 1.825% | 25.997 | 25.837 | 25.852 |

a_xy and k_zx move by less than 0.01% over the range, and Ri and Ro, both
rppd, keep their ratio. From -40 to 125 C at tt the X node's resistance
takes 0.15% of the gain, and it turns up above 90 C: Rx doubles from 27 to
125 C as the sensor's signal current (28 uA at 125 C through Ri) starves
one X device of its 45 uA and the mobility falls (conveyor.sp gives 5.0,
7.2 and 14 ohm on the starved side at slow, tt and fast, 125 C, from the
loop deck). The chopped settling loss (tau near 60 ns, 1.8% of the gain)
bends the other way below 27 C and back above it, 0.06% peak to peak; it
nearly cancels between the two ends.

Cause, as far as run: the X loop's finite gain on the starved side, not
the resistors or the copies. The fast corner's drift (0.33%) follows its
larger starved-side Rx; the model was not run at slow and fast here.

Probe at -40 and 125 C (gain deck, mid-code, 20-30 us, extracted core,
2026-12-25): the mirror's output device (xmop, xmon) keeps at least
0.436 V (fast) and 0.481 V (tt) from drain to source at -40 C, but only
0.178 V and 0.219 V at 125 C. Its degeneration drop rises from 0.187 to
0.318 V as the tail current rises with temperature, while n1 falls with
the X devices' threshold (0.52-0.63 V at fast, 125 C), so the device
nears the edge of saturation and n1's resistance, and with it the X
loop's gain, falls. X itself sits down to 0.405 V with its device's drain
(ap) up to 0.27 V, 0.135 V across the X cascode.

Attempts, gain_drift bench, 2026-12-25, each in a copy of the tree:

| attempt | tt | fast | core |
|---|---|---|---|
| as committed | -0.140% | -0.335% (schematic -0.333%) | extracted |
| 1: Ri 5 kohm (two halves of one unit), Ro/2 twenty units | -0.080% | -0.176% | extracted |
| 2: mirror degeneration halved (rppd l 61.6 to 30.8 um) | | -0.074% | schematic |
| 2, drawn (layout/core.py with the same length; signoff/core.toml passed) | -0.054% | -0.075% (slow -0.055%) | extracted |
| 3: mirror degeneration a third (l 20.5 um) | | -0.065% | schematic |
| 1 and 2 together | | -0.088% | schematic |
| 4: X devices and Z copies at half width (120u/3u, ng 12) | -0.075% | -0.114% (slow -0.037%) | extracted |
| 3 and 4 together | | -0.051% | schematic |
| 3 with the X cascodes' gate lower (xmnc 4.8u) | +0.062% | +0.002% (slow +0.089%) | schematic |

Attempt 2 at 125 C on the schematic core: white input noise 33.7 nV/rtHz
at tt and 32.2 at fast (noise bench; 31.39 at tt in the CI run of 2a5152a,
limit 45), the model's chopped noise 24.86 nV/rtHz at fast (limit 30).
Attempt 3's model breakdown at fast: Rx 2.20 ohm at -40 C and 2.98 at
125 C (0.068% of the gain), settling loss 1.619% and 1.603%. Attempt 1
halves the share of Rx in the gain; together with attempt 2 it reads
worse than attempt 2 alone, which was not traced.

Attempt 2 drawn: the gain bench at -40 and 125 C read 25.840-25.876 dB,
the loop bench kept every margin (x_loop_margin 57.94 deg at fast, -40 C,
least; at least 50), and the noise bench read 33.7 and 35.2 nV/rtHz at tt
and slow, but at fast, 125 C its operating point failed (gmin and source
stepping, then the transient start), as with attempt 4: the noise deck
starts from DC supplies, and each change to the X loop tried here moved
its operating point out of reach at that corner.

Attempt 4 raises n1 by the X devices' larger Vgs and gives the mirror its
headroom without touching the drawn core, but the noise bench at fast,
125 C stopped in its operating point ("timestep too small") and read 33.9
and 35.6 nV/rtHz at tt and slow (31.39 and 34.30 in the CI run of
2a5152a); the loop bench kept every margin (x_loop_margin 62.96 deg at
fast, -40 C, least). The lower cascode gate balances the drift at fast by
pushing the X devices towards triode when cold (gain 25.822 dB at both
ends at fast, 25.795 dB cold at tt), so it overshoots at tt and slow.

So the mirror's headroom is most of the drift at fast, and the rest is
still the X loop: Rx rises by 0.8 ohm from -40 to 125 C with the
degeneration a third. None of the attempts is taken into the design: each
moves the drawn core (attempts 2 and 3), the gain network and the trim
DAC's span (attempt 1) or the noise bench's operating point (attempt 4),
and none meets 0.05% at every corner. Next: attempts 3 and 4 together
with the noise deck's operating point at fast mended, then the X
cascodes' headroom at 125 C and the tail current's rise with
temperature, with the degeneration drop kept within the noise rows. The row stands in
signoff/pending with the committed design's figures.
