* ============================================================================
* dsmclk.sp : modulator phases, strobe, bit latch and switch controls
* ============================================================================
* Each phase family is enabled only after the other family's complements
* (p1b and p1eb, or p2b and p2eb) have passed their NAND threshold and ok1
* or ok2 has then risen through a long PMOS into 120 fF, so the non-overlap
* holds whatever the gate loads. ok1 and ok2 fall at once and start at vss:
* neither family is on while vdd ramps.
*
* The enable NAND drives the early complement itself, and p1 and p2 follow
* p1e and p2e through an inverter with a low threshold and a slow rise: the
* early copies lead on the falling edge, and the late ones rise with them.
* Every gate on an edge's path costs the simulator about ten steps, so the
* paths are short and the delays are slow ramps, not gate chains.
*
* clr rises with p1 and relies on convh moving before p1 rises, otherwise clr
* pulses at the start of the cycle after the conv cycle. At tt convh falls
* 6.5 ns after clkh and p1 leaves its off rail 15.9 ns after it.
*
* The bit clear is gated by p2eb, so a late convh edge can never move ry or
* rn while p2e is still on.

.subckt dsmclk clkh convh choph cmpq p1 p1b p2 p2b p1e p1eb p2e p2eb strobe
+ clr clrb ry ryb rn rnb cha chab chb chbb bitb vdd vss

* ---- Clock in ----------------------------------------------------------------
* drives the p2eb NAND
xckbn  ckb    clkh   vss    vss    sg13_hv_nmos w=2u    l=0.45u ng=1
xckbp  ckb    clkh   vdd    vdd    sg13_hv_pmos w=5u    l=0.4u  ng=1

* ---- p1eb = not (clk and ok1), p1e, strobe -----------------------------------
* the enable NAND drives p1eb itself, 140 fF
xe1na  se1    clkh   vss    vss    sg13_hv_nmos w=6u    l=0.45u ng=2
xe1nb  p1eb   ok1    se1    vss    sg13_hv_nmos w=6u    l=0.45u ng=2
xe1pa  p1eb   clkh   vdd    vdd    sg13_hv_pmos w=8u    l=0.4u  ng=2
xe1pb  p1eb   ok1    vdd    vdd    sg13_hv_pmos w=8u    l=0.4u  ng=2
xp1en  p1e    p1eb   vss    vss    sg13_hv_nmos w=3u    l=0.45u ng=1
xp1ep  p1e    p1eb   vdd    vdd    sg13_hv_pmos w=8u    l=0.4u  ng=1
xstn   strobe p1eb   vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xstp   strobe p1eb   vdd    vdd    sg13_hv_pmos w=2.5u  l=0.4u  ng=1

* ---- p1, p1b follow p1e ------------------------------------------------------
* l1 senses p1e at a low threshold and rises through 0.5u/2u, so p1 falls
* 2 ns after p1e is off; l1 falls fast, so p1 rises with p1e
xl1n   l1     p1e    vss    vss    sg13_hv_nmos w=2u    l=0.45u ng=1
xl1p   l1     p1e    vdd    vdd    sg13_hv_pmos w=0.5u  l=2u    ng=1
xp1n   p1     l1     vss    vss    sg13_hv_nmos w=4u    l=0.45u ng=1
xp1p   p1     l1     vdd    vdd    sg13_hv_pmos w=10u   l=0.4u  ng=1
xp1bn  p1b    p1     vss    vss    sg13_hv_nmos w=4u    l=0.45u ng=1
xp1bp  p1b    p1     vdd    vdd    sg13_hv_pmos w=10u   l=0.4u  ng=1

* ---- p2eb = not (not clk and ok2), p2e ---------------------------------------
* the enable NAND drives p2eb itself, 90 fF
xe2na  se2    ckb    vss    vss    sg13_hv_nmos w=4u    l=0.45u ng=1
xe2nb  p2eb   ok2    se2    vss    sg13_hv_nmos w=4u    l=0.45u ng=1
xe2pa  p2eb   ckb    vdd    vdd    sg13_hv_pmos w=5u    l=0.4u  ng=1
xe2pb  p2eb   ok2    vdd    vdd    sg13_hv_pmos w=5u    l=0.4u  ng=1
xp2en  p2e    p2eb   vss    vss    sg13_hv_nmos w=2u    l=0.45u ng=1
xp2ep  p2e    p2eb   vdd    vdd    sg13_hv_pmos w=5u    l=0.4u  ng=1

* ---- p2, p2b follow p2e ------------------------------------------------------
* as p1: a 0.5u/2u pull-up sets the 2 ns lead
xl2n   l2     p2e    vss    vss    sg13_hv_nmos w=2u    l=0.45u ng=1
xl2p   l2     p2e    vdd    vdd    sg13_hv_pmos w=0.5u  l=2u    ng=1
xp2n   p2     l2     vss    vss    sg13_hv_nmos w=4u    l=0.45u ng=1
xp2p   p2     l2     vdd    vdd    sg13_hv_pmos w=10u   l=0.4u  ng=1
xp2bn  p2b    p2     vss    vss    sg13_hv_nmos w=4u    l=0.45u ng=1
xp2bp  p2b    p2     vdd    vdd    sg13_hv_pmos w=10u   l=0.4u  ng=1

* ---- Phase 1 family off sense, ok2 -------------------------------------------
* busy1 is high until both p1b and p1eb are high. ok2 falls at once and rises
* through a long PMOS into 120 fF: the non-overlap. It starts at vss, so
* neither family is enabled while vdd ramps.
xb1na  sb1    p1b    vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xb1nb  busy1  p1eb   sb1    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xb1pa  busy1  p1b    vdd    vdd    sg13_hv_pmos w=1u    l=0.4u  ng=1
xb1pb  busy1  p1eb   vdd    vdd    sg13_hv_pmos w=1u    l=0.4u  ng=1
xk2n   ok2    busy1  vss    vss    sg13_hv_nmos w=2u    l=0.45u ng=1
xk2p   ok2    busy1  vdd    vdd    sg13_hv_pmos w=1u    l=4u    ng=1
xk2c   ok2    vss           cap_cmim     w=9u    l=9u

* ---- Phase 2 family off sense, ok1 -------------------------------------------
xb2na  sb2    p2b    vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xb2nb  busy2  p2eb   sb2    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xb2pa  busy2  p2b    vdd    vdd    sg13_hv_pmos w=1u    l=0.4u  ng=1
xb2pb  busy2  p2eb   vdd    vdd    sg13_hv_pmos w=1u    l=0.4u  ng=1
xk1n   ok1    busy2  vss    vss    sg13_hv_nmos w=2u    l=0.45u ng=1
xk1p   ok1    busy2  vdd    vdd    sg13_hv_pmos w=1u    l=4u    ng=1
xk1c   ok1    vss           cap_cmim     w=9u    l=9u

* ---- Bit latch ---------------------------------------------------------------
* NAND latch, open while strobe is high, cleared while keep is low
xcqn   cmpqb  cmpq   vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xcqp   cmpqb  cmpq   vdd    vdd    sg13_hv_pmos w=2.5u  l=0.4u  ng=1
xkpna  skp    convh  vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xkpnb  keep   p2eb   skp    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xkppa  keep   convh  vdd    vdd    sg13_hv_pmos w=1u    l=0.4u  ng=1
xkppb  keep   p2eb   vdd    vdd    sg13_hv_pmos w=1u    l=0.4u  ng=1

xsna   ss1    cmpq   vss    vss    sg13_hv_nmos w=1.5u  l=0.45u ng=1
xsnb   ss2    strobe ss1    vss    sg13_hv_nmos w=1.5u  l=0.45u ng=1
xsnc   setn   keep   ss2    vss    sg13_hv_nmos w=1.5u  l=0.45u ng=1
xspa   setn   cmpq   vdd    vdd    sg13_hv_pmos w=1u    l=0.4u  ng=1
xspb   setn   strobe vdd    vdd    sg13_hv_pmos w=1u    l=0.4u  ng=1
xspc   setn   keep   vdd    vdd    sg13_hv_pmos w=1u    l=0.4u  ng=1

xrna   sr1    cmpqb  vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xrnb   resetn strobe sr1    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xrpa   resetn cmpqb  vdd    vdd    sg13_hv_pmos w=1u    l=0.4u  ng=1
xrpb   resetn strobe vdd    vdd    sg13_hv_pmos w=1u    l=0.4u  ng=1

xqna   sq     setn   vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xqnb   bit    bitn   sq     vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xqpa   bit    setn   vdd    vdd    sg13_hv_pmos w=1u    l=0.4u  ng=1
xqpb   bit    bitn   vdd    vdd    sg13_hv_pmos w=1u    l=0.4u  ng=1

xqbna  sqb1   resetn vss    vss    sg13_hv_nmos w=1.5u  l=0.45u ng=1
xqbnb  sqb2   bit    sqb1   vss    sg13_hv_nmos w=1.5u  l=0.45u ng=1
xqbnc  bitn   keep   sqb2   vss    sg13_hv_nmos w=1.5u  l=0.45u ng=1
xqbpa  bitn   resetn vdd    vdd    sg13_hv_pmos w=1u    l=0.4u  ng=1
xqbpb  bitn   bit    vdd    vdd    sg13_hv_pmos w=1u    l=0.4u  ng=1
xqbpc  bitn   keep   vdd    vdd    sg13_hv_pmos w=1u    l=0.4u  ng=1

xbon   bitb   bit    vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xbop   bitb   bit    vdd    vdd    sg13_hv_pmos w=2.5u  l=0.4u  ng=1

* ---- ry = p2e and bit --------------------------------------------------------
xryna  sry    p2e    vss    vss    sg13_hv_nmos w=2u    l=0.45u ng=1
xrynb  ryn    bit    sry    vss    sg13_hv_nmos w=2u    l=0.45u ng=1
xrypa  ryn    p2e    vdd    vdd    sg13_hv_pmos w=2.5u  l=0.4u  ng=1
xrypb  ryn    bit    vdd    vdd    sg13_hv_pmos w=2.5u  l=0.4u  ng=1
xryn   ry     ryn    vss    vss    sg13_hv_nmos w=1.5u  l=0.45u ng=1
xryp   ry     ryn    vdd    vdd    sg13_hv_pmos w=4u    l=0.4u  ng=1
xrybn  ryb    ry     vss    vss    sg13_hv_nmos w=1.5u  l=0.45u ng=1
xrybp  ryb    ry     vdd    vdd    sg13_hv_pmos w=4u    l=0.4u  ng=1

* ---- rn = p2e and not bit ----------------------------------------------------
xrnna  srn    p2e    vss    vss    sg13_hv_nmos w=2u    l=0.45u ng=1
xrnnb  rnn    bitn   srn    vss    sg13_hv_nmos w=2u    l=0.45u ng=1
xrnpa  rnn    p2e    vdd    vdd    sg13_hv_pmos w=2.5u  l=0.4u  ng=1
xrnpb  rnn    bitn   vdd    vdd    sg13_hv_pmos w=2.5u  l=0.4u  ng=1
xrnn   rn     rnn    vss    vss    sg13_hv_nmos w=1.5u  l=0.45u ng=1
xrnp   rn     rnn    vdd    vdd    sg13_hv_pmos w=4u    l=0.4u  ng=1
xrnbn  rnb    rn     vss    vss    sg13_hv_nmos w=1.5u  l=0.45u ng=1
xrnbp  rnb    rn     vdd    vdd    sg13_hv_pmos w=4u    l=0.4u  ng=1

* ---- clr = p1 and convh, from l1 ---------------------------------------------
* clr moves with p1, one gate after l1 as p1 is
xcvn   cvb    convh  vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xcvp   cvb    convh  vdd    vdd    sg13_hv_pmos w=2.5u  l=0.4u  ng=1
xclna  clr    l1     vss    vss    sg13_hv_nmos w=1.5u  l=0.45u ng=1
xclnb  clr    cvb    vss    vss    sg13_hv_nmos w=1.5u  l=0.45u ng=1
xclpa  scl    l1     vdd    vdd    sg13_hv_pmos w=8u    l=0.4u  ng=2
xclpb  clr    cvb    scl    vdd    sg13_hv_pmos w=8u    l=0.4u  ng=2
xclbn  clrb   clr    vss    vss    sg13_hv_nmos w=1.5u  l=0.45u ng=1
xclbp  clrb   clr    vdd    vdd    sg13_hv_pmos w=4u    l=0.4u  ng=1

* ---- Chopper, cha straight and chb crossed, break-before-make ----------------
* Each side waits for the other's complement to go high. The busy nets fall
* through a long NMOS and 24 fF, so a side is released a few ns after the
* other is off, and blocked at once.
xchbn  chopb  choph  vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xchbp  chopb  choph  vdd    vdd    sg13_hv_pmos w=2.5u  l=0.4u  ng=1
xbbn   busyb  chbb   vss    vss    sg13_hv_nmos w=0.5u  l=4u    ng=1
xbbp   busyb  chbb   vdd    vdd    sg13_hv_pmos w=2.5u  l=0.4u  ng=1
xbbc   busyb  vss           cap_cmim     w=4u    l=4u
xban   busya  chab   vss    vss    sg13_hv_nmos w=0.5u  l=4u    ng=1
xbap   busya  chab   vdd    vdd    sg13_hv_pmos w=2.5u  l=0.4u  ng=1
xbac   busya  vss           cap_cmim     w=4u    l=4u

xgana  goa    choph  vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xganb  goa    busyb  vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xgapa  sga    choph  vdd    vdd    sg13_hv_pmos w=5u    l=0.4u  ng=1
xgapb  goa    busyb  sga    vdd    sg13_hv_pmos w=5u    l=0.4u  ng=1
xan    an     goa    vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xap    an     goa    vdd    vdd    sg13_hv_pmos w=2.5u  l=0.4u  ng=1
xchan  cha    an     vss    vss    sg13_hv_nmos w=2u    l=0.45u ng=1
xchap  cha    an     vdd    vdd    sg13_hv_pmos w=5u    l=0.4u  ng=1
xcabn  chab   cha    vss    vss    sg13_hv_nmos w=2u    l=0.45u ng=1
xcabp  chab   cha    vdd    vdd    sg13_hv_pmos w=5u    l=0.4u  ng=1

xgbna  gob    chopb  vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xgbnb  gob    busya  vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xgbpa  sgb    chopb  vdd    vdd    sg13_hv_pmos w=5u    l=0.4u  ng=1
xgbpb  gob    busya  sgb    vdd    sg13_hv_pmos w=5u    l=0.4u  ng=1
xbn    bn     gob    vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xbp    bn     gob    vdd    vdd    sg13_hv_pmos w=2.5u  l=0.4u  ng=1
xcbn   chb    bn     vss    vss    sg13_hv_nmos w=2u    l=0.45u ng=1
xcbp   chb    bn     vdd    vdd    sg13_hv_pmos w=5u    l=0.4u  ng=1
xcbbn  chbb   chb    vss    vss    sg13_hv_nmos w=2u    l=0.45u ng=1
xcbbp  chbb   chb    vdd    vdd    sg13_hv_pmos w=5u    l=0.4u  ng=1
.ends dsmclk
