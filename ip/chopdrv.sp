* ============================================================================
* chopdrv.sp : chopper gate drivers with calibration hold
* ============================================================================
* Ports beyond the block table: the outputs are the core's switch gates
* (so1, so2, sc, si1, si2 and complements) and the outer demodulator's gates
* (do1, do2 and complements). The inner demodulator takes si1 and si2 (p gates
* on the complements), so the inner input and output sets switch together.
* The outer set's legs of one phase share one gate net that nothing else
* loads; the outer demodulator has its own pair of drivers.
* cal_h high opens the outer set, closes the short sc (both conveyor inputs
* on inp) and holds the inner set and both demodulators straight. The outer
* set and the short lock each other out, as do the two phases of the inner
* set and of the outer demodulator: each closes only after the other's gate
* has fallen, so no set shorts its nodes when cal moves in either phase.
.subckt chopdrv ph1i ph2i ph1o ph2o cal_h
+ so1 so1b so2 so2b sc scb si1 si1b si2 si2b do1 do1b do2 do2b vdd vss

* ---- Hold line -------------------------------------------------------------
xcn    calb cal_h vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1
xcp    calb cal_h vdd  vdd  sg13_hv_pmos w=2.5u l=0.4u  ng=1

* ---- Outer enable, en = not (cal or sc) ----------------------------------------
* rises only once the short's gate has fallen
xn0a   en   cal_h vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1
xn0b   en   sc    vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1
xp0a   s0   cal_h vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1
xp0b   en   sc    s0   vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1

* ---- so1 = ph1o and en -------------------------------------------------------
* NAND, then the true output, then its complement for the dummies
xn1a   s1   ph1o  vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xn1b   g1   en    s1   vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xp1a   g1   ph1o  vdd  vdd  sg13_hv_pmos w=2.5u l=0.4u  ng=1
xp1b   g1   en    vdd  vdd  sg13_hv_pmos w=2.5u l=0.4u  ng=1
xt1n   so1  g1    vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xt1p   so1  g1    vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1
xc1n   so1b so1   vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xc1p   so1b so1   vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1

* ---- so2 = ph2o and en -------------------------------------------------------
xn2a   s2   ph2o  vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xn2b   g2   en    s2   vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xp2a   g2   ph2o  vdd  vdd  sg13_hv_pmos w=2.5u l=0.4u  ng=1
xp2b   g2   en    vdd  vdd  sg13_hv_pmos w=2.5u l=0.4u  ng=1
xt2n   so2  g2    vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xt2p   so2  g2    vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1
xc2n   so2b so2   vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xc2p   so2b so2   vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1

* ---- sc = cal and not so1 and not so2 -----------------------------------------
* NAND3 on the dummy nets: closes only once both outer gates have fallen
xn3a   s3a  cal_h vss  vss  sg13_hv_nmos w=3u   l=0.45u ng=1
xn3b   s3b  so1b  s3a  vss  sg13_hv_nmos w=3u   l=0.45u ng=1
xn3c   g3   so2b  s3b  vss  sg13_hv_nmos w=3u   l=0.45u ng=1
xp3a   g3   cal_h vdd  vdd  sg13_hv_pmos w=2.5u l=0.4u  ng=1
xp3b   g3   so1b  vdd  vdd  sg13_hv_pmos w=2.5u l=0.4u  ng=1
xp3c   g3   so2b  vdd  vdd  sg13_hv_pmos w=2.5u l=0.4u  ng=1
xt3n   sc   g3    vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1
xt3p   sc   g3    vdd  vdd  sg13_hv_pmos w=2.5u l=0.4u  ng=1
xc3n   scb  sc    vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1
xc3p   scb  sc    vdd  vdd  sg13_hv_pmos w=2.5u l=0.4u  ng=1

* ---- do1 = (ph1o or cal) and not do2, outer demodulator straight -------------
* OAI21: closes only once the crossed gate has fallen
xn4a   s4n  ph1o  vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xn4b   s4n  cal_h vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xn4c   g4   do2b  s4n  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xp4a   s4   ph1o  vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1
xp4b   g4   cal_h s4   vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1
xp4c   g4   do2b  vdd  vdd  sg13_hv_pmos w=2.5u l=0.4u  ng=1
xt4n   do1  g4    vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xt4p   do1  g4    vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1
xc4n   do1b do1   vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xc4p   do1b do1   vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1

* ---- do2 = ph2o and not cal and not do1, outer demodulator crossed -------------
* NAND3: closes only once the straight gate has fallen
xn7a   s7a  ph2o  vss  vss  sg13_hv_nmos w=3u   l=0.45u ng=1
xn7b   s7b  calb  s7a  vss  sg13_hv_nmos w=3u   l=0.45u ng=1
xn7c   g7   do1b  s7b  vss  sg13_hv_nmos w=3u   l=0.45u ng=1
xp7a   g7   ph2o  vdd  vdd  sg13_hv_pmos w=2.5u l=0.4u  ng=1
xp7b   g7   calb  vdd  vdd  sg13_hv_pmos w=2.5u l=0.4u  ng=1
xp7c   g7   do1b  vdd  vdd  sg13_hv_pmos w=2.5u l=0.4u  ng=1
xt7n   do2  g7    vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xt7p   do2  g7    vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1
xc7n   do2b do2   vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xc7p   do2b do2   vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1

* ---- si1 = (ph1i or cal) and not si2 ---------------------------------------------
xn5a   s5n  ph1i  vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xn5b   s5n  cal_h vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xn5c   g5   si2b  s5n  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xp5a   s5   ph1i  vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1
xp5b   g5   cal_h s5   vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1
xp5c   g5   si2b  vdd  vdd  sg13_hv_pmos w=2.5u l=0.4u  ng=1
xt5n   si1  g5    vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xt5p   si1  g5    vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1
xc5n   si1b si1   vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xc5p   si1b si1   vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1

* ---- si2 = ph2i and not cal and not si1 ------------------------------------------
xn6a   s6a  ph2i  vss  vss  sg13_hv_nmos w=3u   l=0.45u ng=1
xn6b   s6b  calb  s6a  vss  sg13_hv_nmos w=3u   l=0.45u ng=1
xn6c   g6   si1b  s6b  vss  sg13_hv_nmos w=3u   l=0.45u ng=1
xp6a   g6   ph2i  vdd  vdd  sg13_hv_pmos w=2.5u l=0.4u  ng=1
xp6b   g6   calb  vdd  vdd  sg13_hv_pmos w=2.5u l=0.4u  ng=1
xp6c   g6   si1b  vdd  vdd  sg13_hv_pmos w=2.5u l=0.4u  ng=1
xt6n   si2  g6    vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xt6p   si2  g6    vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1
xc6n   si2b si2   vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xc6p   si2b si2   vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1
.ends chopdrv
