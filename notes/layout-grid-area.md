# Off-grid metal and a small M2 pad

Seen: signoff DRC: 632 off-grid shapes on Metal1, Via1, Metal2, Via2 and
Metal3, and M2.d (0.144 um2 least area) twice.

Cause: tracks at a sixth or an eighth of a device's height fall off the 5 nm
grid, and so did the vias on them. The vss via stacks from M1 to M3 were one
column of two cuts, whose M2 pad is 0.2 x 0.7 um = 0.14 um2.

Fix: the drawing helpers put every rectangle, placement, via and label on the
5 nm grid; the vss stacks have two columns. DRC clean.
