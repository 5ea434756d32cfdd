# The channel's gain falls above 90 C

Seen: bench gain_drift (benches/gain_drift.sp, mid-code, the gain at
-40 C and at 125 C in one run), 2026-12-25, working tree of commit 4393f13
with the bench added: gain_drift_pct -0.140 at tt, -0.087 at slow and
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

Not yet tried: more X-loop gain on the starved side (a cascoded load at n1,
or more current in the X devices within the 1.2 mW at tt, of which 91 uW
are left: 1.109 mW in the CI run of 2a5152a), and a shorter chopped
settling so that its share and its turn shrink together. The row stands in
signoff/pending until the drift is met or three attempts are recorded here.
