# Tie rings: contacts, implant and well at the joints

Seen: signoff DRC of the first drawn core: Cnt.b (12 places, contacts 0.16 um
apart where two ring pieces met), then pSD.b (8) once the pieces were parted,
and NW.e1 (4) along the n-well's edge.

Cause: an ntap1 or ptap1 puts its end contacts 0.08 um from its edge, so two
pieces abutted end to side bring contacts 0.16 um apart (0.18 needed). Parted
by 0.3 um, the ptap1 pieces' pSD (0.03 um beyond Activ) left 0.24 um gaps
(pSD.b 0.31). The n-well was drawn 0.3 um round the ntap ring; inside
ThickGateOx a well tie needs 0.62 um of n-well round it.

Fix: ring pieces 0.3 um apart, joined by M1 over the joints, and a pSD frame
over each ptap ring; the n-well 0.7 um beyond the ntap ring. DRC clean.
