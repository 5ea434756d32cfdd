* ============================================================================
* dsm.sp : second-order incremental delta-sigma modulator
* ============================================================================
* Not a leaf: the benches include it and signoff supplies the leaf cells.
* cw* capacitors are estimated wire loads on the nets between leaves.
* The bit loop (comparator, latch, reference switches) stays on vddc; the
* logic gets a copy through lvldown.
.subckt dsm xp xn vbg clk conv chop bit vddc vddd vss

* ---- Level shifters, vddd to vddc -----------------------------------------------
xls_clk   clk   clkh   clkhb   vddd vddc vss lvlup
xls_conv  conv  convh  convhb  vddd vddc vss lvlup
xls_chop  chop  choph  chophb  vddd vddc vss lvlup

* ---- Bias: a second beta multiplier, its 10 uA halved for the OTAs ---------------
* ibdac is not used here and sinks its 2.3 uA from vddc.
xbias     ibcv  vddc   nv      nv   vddc vss bias
xdbias    ibcv  ib1    ib2     vcm  vddc vss dsmbias

* ---- Phases, strobe, bit latch, switch controls ----------------------------------
xclk      clkh  convh  choph   cmpq p1 p1b p2 p2b p1e p1eb p2e p2eb strobe
+         clr   clrb   ry      ryb  rn rnb cha chab chb chbb bitb vddc vss dsmclk

* ---- Capacitors and switches of both integrators ---------------------------------
xnet      xp    xn     vbg     vcm  g1p g1n a1p a1n o1p o1n v1p v1n g2p g2n v2p v2n
+         p1    p1b    p2      p2b  p1e p1eb p2e p2eb ry ryb rn rnb clr clrb
+         cha   chab   chb     chbb vddc vss dsmnet

* ---- OTAs: feedback capacitors from outp to inn ---------------------------------------
xota1     a1p   a1n    o1p     o1n  vcm ib1 p1 p1b p2 p2b vddc vss dsmota
xota2     g2n   g2p    v2p     v2n  vcm ib2 p1 p1b p2 p2b vddc vss dsmota

* ---- Comparator on the second integrator, output at vddc ---------------------------
xcmp      v2p   v2n    strobe  cmpq vddc vddc vss strongarm

* ---- Bit to the logic ------------------------------------------------------------------
xls_bit   bitb  bit    vddd    vss  lvldown

* ---- Wire loads ------------------------------------------------------------------------
* summing nodes short and matched; phase lines run across both integrators
cwg1p  g1p   vss  10f
cwg1n  g1n   vss  10f
cwa1p  a1p   vss  10f
cwa1n  a1n   vss  10f
cwg2p  g2p   vss  10f
cwg2n  g2n   vss  10f
cwo1p  o1p   vss  15f
cwo1n  o1n   vss  15f
cwv1p  v1p   vss  20f
cwv1n  v1n   vss  20f
cwv2p  v2p   vss  20f
cwv2n  v2n   vss  20f
cwp1   p1    vss  60f
cwp1b  p1b   vss  60f
cwp2   p2    vss  60f
cwp2b  p2b   vss  60f
cwp1e  p1e   vss  40f
cwp1eb p1eb  vss  40f
cwp2e  p2e   vss  30f
cwp2eb p2eb  vss  30f
cwry   ry    vss  20f
cwryb  ryb   vss  20f
cwrn   rn    vss  20f
cwrnb  rnb   vss  20f
cwvcm  vcm   vss  40f
cwvbg  vbg   vss  30f
cwclk  clkh  vss  20f
cwstr  strobe vss 20f
.ends dsm
