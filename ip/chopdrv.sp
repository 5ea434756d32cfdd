* ============================================================================
* chopdrv.sp : chopper gate drivers with calibration hold
* ============================================================================
* Ports beyond the block table: the outputs are the core's switch gates
* (so1..so4, si1, si2 and complements). The demodulators take their gates from
* the same nets (do1 = so1, do2 = so4, di1 = si1, di2 = si2, p gates on the
* complements), so the input and output sets switch together by construction.
* cal_h high holds every set straight and lets the outer set short both
* conveyor inputs to inp.
.subckt chopdrv ph1i ph2i ph1o ph2o cal_h
+ so1 so1b so2 so2b so3 so3b so4 so4b si1 si1b si2 si2b vdd vss

* ---- Hold line -------------------------------------------------------------
xcn    calb cal_h vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1
xcp    calb cal_h vdd  vdd  sg13_hv_pmos w=2.5u l=0.4u  ng=1

* ---- so1 = ph1o or cal -------------------------------------------------------
* NOR, then the true output, then its complement for the dummies
xn1a   g1   ph1o  vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1
xn1b   g1   cal_h vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1
xp1a   s1   ph1o  vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1
xp1b   g1   cal_h s1   vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1
xt1n   so1  g1    vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xt1p   so1  g1    vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1
xc1n   so1b so1   vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xc1p   so1b so1   vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1

* ---- so2 = ph1o and not cal --------------------------------------------------
xn2a   s2   ph1o  vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xn2b   g2   calb  s2   vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xp2a   g2   ph1o  vdd  vdd  sg13_hv_pmos w=2.5u l=0.4u  ng=1
xp2b   g2   calb  vdd  vdd  sg13_hv_pmos w=2.5u l=0.4u  ng=1
xt2n   so2  g2    vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xt2p   so2  g2    vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1
xc2n   so2b so2   vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xc2p   so2b so2   vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1

* ---- so3 = ph2o or cal -------------------------------------------------------
xn3a   g3   ph2o  vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1
xn3b   g3   cal_h vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1
xp3a   s3   ph2o  vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1
xp3b   g3   cal_h s3   vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1
xt3n   so3  g3    vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xt3p   so3  g3    vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1
xc3n   so3b so3   vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xc3p   so3b so3   vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1

* ---- so4 = ph2o and not cal --------------------------------------------------
xn4a   s4   ph2o  vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xn4b   g4   calb  s4   vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xp4a   g4   ph2o  vdd  vdd  sg13_hv_pmos w=2.5u l=0.4u  ng=1
xp4b   g4   calb  vdd  vdd  sg13_hv_pmos w=2.5u l=0.4u  ng=1
xt4n   so4  g4    vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xt4p   so4  g4    vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1
xc4n   so4b so4   vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xc4p   so4b so4   vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1

* ---- si1 = ph1i or cal -------------------------------------------------------
xn5a   g5   ph1i  vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1
xn5b   g5   cal_h vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1
xp5a   s5   ph1i  vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1
xp5b   g5   cal_h s5   vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1
xt5n   si1  g5    vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xt5p   si1  g5    vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1
xc5n   si1b si1   vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xc5p   si1b si1   vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1

* ---- si2 = ph2i and not cal --------------------------------------------------
xn6a   s6   ph2i  vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xn6b   g6   calb  s6   vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xp6a   g6   ph2i  vdd  vdd  sg13_hv_pmos w=2.5u l=0.4u  ng=1
xp6b   g6   calb  vdd  vdd  sg13_hv_pmos w=2.5u l=0.4u  ng=1
xt6n   si2  g6    vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xt6p   si2  g6    vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1
xc6n   si2b si2   vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xc6p   si2b si2   vdd  vdd  sg13_hv_pmos w=5u   l=0.4u  ng=1
.ends chopdrv
