# Wide-line spacing: a space between two wide lines went unseen

Seen: the first version of layout/rules.py found no space at all beside the
wide Metal2 and Metal3 lines of the core (every one of them wide, the Metal2
tracks 0.5 um apart). On a test layout, two 0.5 um Metal1 lines 0.20 um apart
gave no M1.e marker. The kit's own deck behaves the same: its M1.e run (table
metal1, deep and flat mode) on that layout flagged only a wide line beside a
narrow one, not the pair of wide lines.

Cause: the rule is a separation check between the layer and its wide part,
which is a copy of part of the same layer. With shielding on (KLayout's
default), each wide line's own copy stands at zero distance in front of its
edges and hides every neighbour that is also wide.

Fix: layout/rules.py runs the check with shielding off. A space through a
third line cannot fall under these limits, so nothing false is added, and a
space found from both wide lines is counted once (the markers are merged).
tests/test_rules.py keeps the two-wide-lines case. The kit's deck still misses
it, so the own measure is the one that holds for these rules.
