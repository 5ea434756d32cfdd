# White noise floor above the 26 nV/rtHz aim at 125 C

Seen: the noise bench's deck with .noise swept from 10 Hz to 10 MHz, fast
corner, 125 C, commit ad9c6b4: floor 29.8 nV/rtHz (316 kHz), 38.2 at 10 kHz.
Per-device noise grouped by branch: input pairs 21.9 nV (54% of the power),
mirror degeneration 10.7, X-stage and Z-copy NMOS 9.0, Ri 7.1, sensor 6.6.

Cause: the pair devices (200u/4u at 17 uA there) sat in moderate inversion,
gm/Id 8.8 /V where weak inversion gives near 20 at 125 C, so each device's
thermal noise referred to the input was 10.9 nV.

Attempt 1: pairs 400u/2u ng=16, the same gate area (flicker and mismatch
unchanged). gm/Id 14 /V. Floor 24.1 (fast), 25.2 (tt), 26.5 (slow), all at
125 C; 10 kHz reading 32.6 at fast.

Attempt 2 (scratch): tails 24 to 30 uA with the degeneration cut from 20 to 16
kohm, so that the drop across it stays put. Floor 25.4 at slow, 125 C, but at
fast, 125 C the mirror's output device left saturation (Vds 0.21 V, Vdsat
0.22 V) and X followed Y to 98.9% only.

Attempt 3, kept: attempt 2 with the mirror devices 90u/4u ng=6 (lower Vdsat).
Floor at 125 C: 24.2 (tt), 25.4 (slow), 23.0 (fast) nV/rtHz; at 10 kHz 32.9,
34.4 and 31.5. Cost: 12 uA more from vdd (40 uW at tt), 1.5 times the mirror
gate area. Runs: scratch copies of the noise bench's deck, commit 5b95889,
2026-12-24.
