* ============================================================================
* dsmclk.sp : modulator phases, strobe, bit latch and switch controls
* ============================================================================
* Each phase family is enabled only after the other family's last gate net
* (the complement of its late copy) has passed its NAND threshold, and then a
* long-channel delay, so the non-overlap holds whatever the gate loads. The
* early copies p1e and p2e lead p1 and p2 by a second long-channel delay on
* both edges.
*
* clr rises with p1 and relies on convh moving before p1 rises, otherwise clr
* pulses at the start of the cycle after the conv cycle. At tt convh falls
* 6.5 ns after clkh and p1 leaves its off rail 19.5 ns after it.
*
* The bit clear is gated by p2eb, so a late convh edge can never move ry or
* rn while p2e is still on.

.subckt dsmclk clkh convh choph cmpq p1 p1b p2 p2b p1e p1eb p2e p2eb strobe
+ clr clrb ry ryb rn rnb cha chab chb chbb bitb vdd vss

* ---- Clock in ----------------------------------------------------------------
xckbn  ckb    clkh   vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xckbp  ckb    clkh   vdd    vdd    sg13_hv_pmos w=2.5u  l=0.4u  ng=1
xckn   ck     ckb    vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xckp   ck     ckb    vdd    vdd    sg13_hv_pmos w=2.5u  l=0.4u  ng=1

* ---- Phase 1 enable, go1 = clk and not wait2 ---------------------------------
xg1na  go1    ckb    vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xg1nb  go1    wait2  vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xg1pa  sg1    ckb    vdd    vdd    sg13_hv_pmos w=5u    l=0.4u  ng=1
xg1pb  go1    wait2  sg1    vdd    sg13_hv_pmos w=5u    l=0.4u  ng=1

* ---- Phase 2 enable, go2 = not clk and not wait1 -----------------------------
xg2na  go2    ck     vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xg2nb  go2    wait1  vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xg2pa  sg2    ck     vdd    vdd    sg13_hv_pmos w=5u    l=0.4u  ng=1
xg2pb  go2    wait1  sg2    vdd    sg13_hv_pmos w=5u    l=0.4u  ng=1

* ---- Phase 1 family off sense and delay --------------------------------------
* busy1 is high until both p1b and p1eb are high
xb1na  sb1    p1b    vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xb1nb  busy1  p1eb   sb1    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xb1pa  busy1  p1b    vdd    vdd    sg13_hv_pmos w=1u    l=0.4u  ng=1
xb1pb  busy1  p1eb   vdd    vdd    sg13_hv_pmos w=1u    l=0.4u  ng=1
* long channels and 120 fF set the non-overlap
xd1n   slow1  busy1  vss    vss    sg13_hv_nmos w=0.5u  l=4u    ng=1
xd1p   slow1  busy1  vdd    vdd    sg13_hv_pmos w=1u    l=4u    ng=1
xd1c   slow1  vss           cap_cmim     w=9u    l=9u
xw1n   wait1  slow1  vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xw1p   wait1  slow1  vdd    vdd    sg13_hv_pmos w=2.5u  l=0.4u  ng=1

* ---- Phase 2 family off sense and delay --------------------------------------
xb2na  sb2    p2b    vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xb2nb  busy2  p2eb   sb2    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xb2pa  busy2  p2b    vdd    vdd    sg13_hv_pmos w=1u    l=0.4u  ng=1
xb2pb  busy2  p2eb   vdd    vdd    sg13_hv_pmos w=1u    l=0.4u  ng=1
xd2n   slow2  busy2  vss    vss    sg13_hv_nmos w=0.5u  l=4u    ng=1
xd2p   slow2  busy2  vdd    vdd    sg13_hv_pmos w=1u    l=4u    ng=1
xd2c   slow2  vss           cap_cmim     w=9u    l=9u
xw2n   wait2  slow2  vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xw2p   wait2  slow2  vdd    vdd    sg13_hv_pmos w=2.5u  l=0.4u  ng=1

* ---- p1e, p1eb, strobe and the logic copy e1 ---------------------------------
* drivers for 100 fF a net
xe1nn  e1n    go1    vss    vss    sg13_hv_nmos w=2u    l=0.45u ng=1
xe1np  e1n    go1    vdd    vdd    sg13_hv_pmos w=5u    l=0.4u  ng=1
xp1en  p1e    e1n    vss    vss    sg13_hv_nmos w=3u    l=0.45u ng=1
xp1ep  p1e    e1n    vdd    vdd    sg13_hv_pmos w=8u    l=0.4u  ng=1
xp1fn  p1eb   p1e    vss    vss    sg13_hv_nmos w=3u    l=0.45u ng=1
xp1fp  p1eb   p1e    vdd    vdd    sg13_hv_pmos w=8u    l=0.4u  ng=1
xstn   strobe e1n    vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xstp   strobe e1n    vdd    vdd    sg13_hv_pmos w=2.5u  l=0.4u  ng=1
xe1n   e1     e1n    vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xe1p   e1     e1n    vdd    vdd    sg13_hv_pmos w=2.5u  l=0.4u  ng=1

* ---- p1, p1b, late by the lead delay -----------------------------------------
* drivers for 150 fF a net
xl1dn  lag1   e1     vss    vss    sg13_hv_nmos w=0.5u  l=4u    ng=1
xl1dp  lag1   e1     vdd    vdd    sg13_hv_pmos w=1u    l=4u    ng=1
xl1c   lag1   vss           cap_cmim     w=4u    l=4u
xl1n   l1     lag1   vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xl1p   l1     lag1   vdd    vdd    sg13_hv_pmos w=2.5u  l=0.4u  ng=1
xl1bn  l1n    l1     vss    vss    sg13_hv_nmos w=2u    l=0.45u ng=1
xl1bp  l1n    l1     vdd    vdd    sg13_hv_pmos w=5u    l=0.4u  ng=1
xp1n   p1     l1n    vss    vss    sg13_hv_nmos w=4u    l=0.45u ng=1
xp1p   p1     l1n    vdd    vdd    sg13_hv_pmos w=10u   l=0.4u  ng=1
xp1bn  p1b    p1     vss    vss    sg13_hv_nmos w=4u    l=0.45u ng=1
xp1bp  p1b    p1     vdd    vdd    sg13_hv_pmos w=10u   l=0.4u  ng=1

* ---- p2e, p2eb and the logic copy e2 -----------------------------------------
* drivers for 60 fF a net
xe2nn  e2n    go2    vss    vss    sg13_hv_nmos w=2u    l=0.45u ng=1
xe2np  e2n    go2    vdd    vdd    sg13_hv_pmos w=5u    l=0.4u  ng=1
xp2en  p2e    e2n    vss    vss    sg13_hv_nmos w=2u    l=0.45u ng=1
xp2ep  p2e    e2n    vdd    vdd    sg13_hv_pmos w=5u    l=0.4u  ng=1
xp2fn  p2eb   p2e    vss    vss    sg13_hv_nmos w=2u    l=0.45u ng=1
xp2fp  p2eb   p2e    vdd    vdd    sg13_hv_pmos w=5u    l=0.4u  ng=1
xe2n   e2     e2n    vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xe2p   e2     e2n    vdd    vdd    sg13_hv_pmos w=2.5u  l=0.4u  ng=1

* ---- p2, p2b, late by the lead delay -----------------------------------------
xl2dn  lag2   e2     vss    vss    sg13_hv_nmos w=0.5u  l=4u    ng=1
xl2dp  lag2   e2     vdd    vdd    sg13_hv_pmos w=1u    l=4u    ng=1
xl2c   lag2   vss           cap_cmim     w=4u    l=4u
xl2n   l2     lag2   vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xl2p   l2     lag2   vdd    vdd    sg13_hv_pmos w=2.5u  l=0.4u  ng=1
xl2bn  l2n    l2     vss    vss    sg13_hv_nmos w=2u    l=0.45u ng=1
xl2bp  l2n    l2     vdd    vdd    sg13_hv_pmos w=5u    l=0.4u  ng=1
xp2n   p2     l2n    vss    vss    sg13_hv_nmos w=4u    l=0.45u ng=1
xp2p   p2     l2n    vdd    vdd    sg13_hv_pmos w=10u   l=0.4u  ng=1
xp2bn  p2b    p2     vss    vss    sg13_hv_nmos w=4u    l=0.45u ng=1
xp2bp  p2b    p2     vdd    vdd    sg13_hv_pmos w=10u   l=0.4u  ng=1

* ---- Bit latch ---------------------------------------------------------------
* NAND latch, open while e1 is high, cleared while keep is low
xcqn   cmpqb  cmpq   vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xcqp   cmpqb  cmpq   vdd    vdd    sg13_hv_pmos w=2.5u  l=0.4u  ng=1
xkpna  skp    convh  vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xkpnb  keep   p2eb   skp    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xkppa  keep   convh  vdd    vdd    sg13_hv_pmos w=1u    l=0.4u  ng=1
xkppb  keep   p2eb   vdd    vdd    sg13_hv_pmos w=1u    l=0.4u  ng=1

xsna   ss1    cmpq   vss    vss    sg13_hv_nmos w=1.5u  l=0.45u ng=1
xsnb   ss2    e1     ss1    vss    sg13_hv_nmos w=1.5u  l=0.45u ng=1
xsnc   setn   keep   ss2    vss    sg13_hv_nmos w=1.5u  l=0.45u ng=1
xspa   setn   cmpq   vdd    vdd    sg13_hv_pmos w=1u    l=0.4u  ng=1
xspb   setn   e1     vdd    vdd    sg13_hv_pmos w=1u    l=0.4u  ng=1
xspc   setn   keep   vdd    vdd    sg13_hv_pmos w=1u    l=0.4u  ng=1

xrna   sr1    cmpqb  vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xrnb   resetn e1     sr1    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
xrpa   resetn cmpqb  vdd    vdd    sg13_hv_pmos w=1u    l=0.4u  ng=1
xrpb   resetn e1     vdd    vdd    sg13_hv_pmos w=1u    l=0.4u  ng=1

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
xryna  sry    e2     vss    vss    sg13_hv_nmos w=2u    l=0.45u ng=1
xrynb  ryn    bit    sry    vss    sg13_hv_nmos w=2u    l=0.45u ng=1
xrypa  ryn    e2     vdd    vdd    sg13_hv_pmos w=2.5u  l=0.4u  ng=1
xrypb  ryn    bit    vdd    vdd    sg13_hv_pmos w=2.5u  l=0.4u  ng=1
xryn   ry     ryn    vss    vss    sg13_hv_nmos w=1.5u  l=0.45u ng=1
xryp   ry     ryn    vdd    vdd    sg13_hv_pmos w=4u    l=0.4u  ng=1
xrybn  ryb    ry     vss    vss    sg13_hv_nmos w=1.5u  l=0.45u ng=1
xrybp  ryb    ry     vdd    vdd    sg13_hv_pmos w=4u    l=0.4u  ng=1

* ---- rn = p2e and not bit ----------------------------------------------------
xrnna  srn    e2     vss    vss    sg13_hv_nmos w=2u    l=0.45u ng=1
xrnnb  rnn    bitn   srn    vss    sg13_hv_nmos w=2u    l=0.45u ng=1
xrnpa  rnn    e2     vdd    vdd    sg13_hv_pmos w=2.5u  l=0.4u  ng=1
xrnpb  rnn    bitn   vdd    vdd    sg13_hv_pmos w=2.5u  l=0.4u  ng=1
xrnn   rn     rnn    vss    vss    sg13_hv_nmos w=1.5u  l=0.45u ng=1
xrnp   rn     rnn    vdd    vdd    sg13_hv_pmos w=4u    l=0.4u  ng=1
xrnbn  rnb    rn     vss    vss    sg13_hv_nmos w=1.5u  l=0.45u ng=1
xrnbp  rnb    rn     vdd    vdd    sg13_hv_pmos w=4u    l=0.4u  ng=1

* ---- clr = p1 and convh ------------------------------------------------------
xclna  scl    l1     vss    vss    sg13_hv_nmos w=2u    l=0.45u ng=1
xclnb  clrn   convh  scl    vss    sg13_hv_nmos w=2u    l=0.45u ng=1
xclpa  clrn   l1     vdd    vdd    sg13_hv_pmos w=2.5u  l=0.4u  ng=1
xclpb  clrn   convh  vdd    vdd    sg13_hv_pmos w=2.5u  l=0.4u  ng=1
xcln   clr    clrn   vss    vss    sg13_hv_nmos w=1.5u  l=0.45u ng=1
xclp   clr    clrn   vdd    vdd    sg13_hv_pmos w=4u    l=0.4u  ng=1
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
