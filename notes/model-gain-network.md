# The model's gain did not see the gain network

Seen: with one Ro half of nine units (tests/faults/ro_count.patch) the
transistors' gain fell to 25.422 dB at tt while the model stayed at
25.855 dB (model bench, tt, 2026-12-24, doc/model.md). The model's Ri, Ro,
Rx, a_xy and k_zx did not move.

Cause: the model built Ri and Ro from fixed unit counts (two halves of two
parallel units, two halves of ten) times the resistance of one rppd unit
placed in its own DC deck. Its DC deck holds zp, zn and zcm on sources, so
Ro carried nothing in any block run. A wrong count, a unit joined to the
wrong node or a half of another width moved the transistors and not the
model.

Fix: a block run of its own (model_r, model/decks.py) takes the conveyor
cell from the netlist that the benches simulate, with its bias line on vdd
and both n1 on vss so that every transistor is off, forces +-dVbe/2.5 kohm
into xp (xn held at the sensor's common mode) and into zp and out of zn
(zcm held at vdd/2), and reads Ri, Ro+ and Ro- from the two signs. The mean
of the two signs must sit on the held node within 1% of the swing, or some
other path carries part of the current and the run fails. The model's gain
takes these three values, Ro' = (Ro+ || 1/g_z) + (Ro- || 1/g_z). With the
fault the model reads Ro+ 22.53 kohm and follows the transistors within
0.15%, and its chopped gain (25.41 dB) leaves the specification's window,
which row model_chopped_gain holds (model bench at tt, 2026-12-25).
