# Loop bench opened its loops without their gate loads

Seen: the loop bench opened each loop at a MOS gate with 1 GH and 1 F, so
the AC source drove the gate and the driving node saw no load. At the X
break that removed the pair's 1.65 pF from X: at commit 0aca816, tt, -40 C
the X loops read 63 deg, and in common mode 25 deg with the load kept (the
review found 28.5 deg at fast, -40 C on its tree). The same break dropped
the Z-copy cascode gate from the tracking loops.

A second figure was wrong with it: x_loop_gain_db came from the plus X loop
alone while the minus X gate sat at AC ground through its own 1 F, so the
minus loop was open, Ri ended on a high-impedance node and the plus loop
read 119 dB (tt, -40 C). Driven differentially, with Ri/2 to its virtual
ground, the X loop has 54-56 dB at -40 C and 38-49 dB at 125 C on the side
whose X device the sensor's signal starves; Rx there is 5, 7 and 14 ohm
(slow, tt, fast).

Cause: a break with a large L and C keeps the DC point but hands the gate to
an ideal source; it is exact only when the driving side's impedance is far
below the gate's, and at X in common mode it is the other way round.

Fix: double injection (Tian) at the same gates, with a series voltage source
and a shunt current source on the driving side, two AC runs each; pairs
driven in common and in differential mode, every side read. The CTAT loop
of the bias is opened the same way at the gate of xmf, between the bias's
ports nv and nvg, which the channel joins (a 0 V probe source inside the
cell was tried first and replaced, since it put an ideal source in a block). tests/test_loop.py checks the formula on synthetic loops:
with 20 pF behind 1 kohm at the break, true margin 36.59 deg, double
injection 36.59 deg, the old break 56.69 deg (tests/cases/loop_unloaded.sp).

Traps met in the measurement's control code (ngspice 45):
- `alter @$src[acmag]` reads `$src[acmag]` as an element of a list
  variable and alters nothing; write `@{$src}[acmag]`.
- `>` inside `let` is a redirection and writes a file; compare with `gt`.
- `repeat $#list` inside `foreach` takes its count when the block is read,
  before the list is set; count with `while` on a vector.
- The common-mode X loop has about 135 dB at DC; with a larger Miller
  capacitor its first pole fell below 1 Hz and the negative-feedback check
  at 1 Hz tripped. The sweep starts at 10 mHz and the check is made there.
- At 40 points a decade a margin read at a resonance of Q 5 was 1.5 deg
  off; at 100 points 0.1 deg.
