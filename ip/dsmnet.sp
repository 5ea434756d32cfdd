* ============================================================================
* dsmnet.sp : switched-capacitor network of both integrators
* ============================================================================
* Signs: the capacitor that samples xp hands its charge to g1p, whose
* integrating capacitor ends on v1p, so v1p - v1n rises with xp - xn. The
* reference capacitor on g1p samples vss and the one on g1n samples vbg:
* with the bit at 1 the difference falls by Cr1 vbg / Ci1. OTA1 reaches g1
* and v1 through its chopping swap (straight: g1p to a1n, o1p to v1p).
* Unit capacitor 5.6 x 5.6 um MIM, 48 fF with its edge: every ratio that
* sets the result (Cr1/Cs1 = 8/5, Cr2/Cs2 = 4/5) is a ratio of whole units,
* each unit a separate instance so that each draws its own mismatch.
* Transmission gates 1u/0.45u with 2u/0.4u (about 3 kohm at mid-rail, under
* 2 ns on a 0.4 pF branch); the OTA1 output swap 4u/8u, since it sits in
* the integrator's loop.

.subckt dsmnet xp xn vbg vcm g1p g1n a1p a1n o1p o1n v1p v1n g2p g2n v2p v2n
+ p1 p1b p2 p2b p1e p1eb p2e p2eb ry ryb rn rnb clr clrb cha chab chb chbb
+ vdd vss

* ============================================================================
* First integrator
* ============================================================================

* ---- Cs1 bottom plates: xp, xn in p1, shorted in p2 --------------------------
xms1pn  xp   p1   bs1p vss  sg13_hv_nmos w=1u l=0.45u ng=1
xms1pp  xp   p1b  bs1p vdd  sg13_hv_pmos w=2u l=0.4u  ng=1
xms1nn  xn   p1   bs1n vss  sg13_hv_nmos w=1u l=0.45u ng=1
xms1np  xn   p1b  bs1n vdd  sg13_hv_pmos w=2u l=0.4u  ng=1
xms1sn  bs1p p2   bs1n vss  sg13_hv_nmos w=1u l=0.45u ng=1
xms1sp  bs1p p2b  bs1n vdd  sg13_hv_pmos w=2u l=0.4u  ng=1

* ---- Cs1 top plates: vcm in p1e, summing node in p2e ---------------------------
xmt1pvn ts1p p1e  vcm  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmt1pvp ts1p p1eb vcm  vdd  sg13_hv_pmos w=2u l=0.4u  ng=1
xmt1nvn ts1n p1e  vcm  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmt1nvp ts1n p1eb vcm  vdd  sg13_hv_pmos w=2u l=0.4u  ng=1
xmt1pgn ts1p p2e  g1p  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmt1pgp ts1p p2eb g1p  vdd  sg13_hv_pmos w=2u l=0.4u  ng=1
xmt1ngn ts1n p2e  g1n  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmt1ngp ts1n p2eb g1n  vdd  sg13_hv_pmos w=2u l=0.4u  ng=1

* ---- Cs1, five units a side --------------------------------------------------
xcs1p1  ts1p bs1p cap_cmim w=5.6u l=5.6u
xcs1p2  ts1p bs1p cap_cmim w=5.6u l=5.6u
xcs1p3  ts1p bs1p cap_cmim w=5.6u l=5.6u
xcs1p4  ts1p bs1p cap_cmim w=5.6u l=5.6u
xcs1p5  ts1p bs1p cap_cmim w=5.6u l=5.6u
xcs1n1  ts1n bs1n cap_cmim w=5.6u l=5.6u
xcs1n2  ts1n bs1n cap_cmim w=5.6u l=5.6u
xcs1n3  ts1n bs1n cap_cmim w=5.6u l=5.6u
xcs1n4  ts1n bs1n cap_cmim w=5.6u l=5.6u
xcs1n5  ts1n bs1n cap_cmim w=5.6u l=5.6u

* ---- Cr1 bottom plates: vss and vbg in p1, shorted in p2 -----------------------
* The data-independent short keeps vbg's charge per cycle constant.
xmr1pn  br1p p1   vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmr1nn  br1n p1   vbg  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmr1np  br1n p1b  vbg  vdd  sg13_hv_pmos w=2u l=0.4u  ng=1
xmr1sn  br1p p2   br1n vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmr1sp  br1p p2b  br1n vdd  sg13_hv_pmos w=2u l=0.4u  ng=1

* ---- Cr1 top plates: vcm in p1e and in p2 at bit 0, summing node at bit 1 ------
xmu1pvn tr1p p1e  vcm  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmu1pvp tr1p p1eb vcm  vdd  sg13_hv_pmos w=2u l=0.4u  ng=1
xmu1nvn tr1n p1e  vcm  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmu1nvp tr1n p1eb vcm  vdd  sg13_hv_pmos w=2u l=0.4u  ng=1
xmu1pzn tr1p rn   vcm  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmu1pzp tr1p rnb  vcm  vdd  sg13_hv_pmos w=2u l=0.4u  ng=1
xmu1nzn tr1n rn   vcm  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmu1nzp tr1n rnb  vcm  vdd  sg13_hv_pmos w=2u l=0.4u  ng=1
xmu1pgn tr1p ry   g1p  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmu1pgp tr1p ryb  g1p  vdd  sg13_hv_pmos w=2u l=0.4u  ng=1
xmu1ngn tr1n ry   g1n  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmu1ngp tr1n ryb  g1n  vdd  sg13_hv_pmos w=2u l=0.4u  ng=1

* ---- Cr1, eight units a side -------------------------------------------------
xcr1p1  tr1p br1p cap_cmim w=5.6u l=5.6u
xcr1p2  tr1p br1p cap_cmim w=5.6u l=5.6u
xcr1p3  tr1p br1p cap_cmim w=5.6u l=5.6u
xcr1p4  tr1p br1p cap_cmim w=5.6u l=5.6u
xcr1p5  tr1p br1p cap_cmim w=5.6u l=5.6u
xcr1p6  tr1p br1p cap_cmim w=5.6u l=5.6u
xcr1p7  tr1p br1p cap_cmim w=5.6u l=5.6u
xcr1p8  tr1p br1p cap_cmim w=5.6u l=5.6u
xcr1n1  tr1n br1n cap_cmim w=5.6u l=5.6u
xcr1n2  tr1n br1n cap_cmim w=5.6u l=5.6u
xcr1n3  tr1n br1n cap_cmim w=5.6u l=5.6u
xcr1n4  tr1n br1n cap_cmim w=5.6u l=5.6u
xcr1n5  tr1n br1n cap_cmim w=5.6u l=5.6u
xcr1n6  tr1n br1n cap_cmim w=5.6u l=5.6u
xcr1n7  tr1n br1n cap_cmim w=5.6u l=5.6u
xcr1n8  tr1n br1n cap_cmim w=5.6u l=5.6u

* ---- Ci1, twenty units a side, g1p to v1p ----------------------------------------
xci1p01 g1p  v1p  cap_cmim w=5.6u l=5.6u
xci1p02 g1p  v1p  cap_cmim w=5.6u l=5.6u
xci1p03 g1p  v1p  cap_cmim w=5.6u l=5.6u
xci1p04 g1p  v1p  cap_cmim w=5.6u l=5.6u
xci1p05 g1p  v1p  cap_cmim w=5.6u l=5.6u
xci1p06 g1p  v1p  cap_cmim w=5.6u l=5.6u
xci1p07 g1p  v1p  cap_cmim w=5.6u l=5.6u
xci1p08 g1p  v1p  cap_cmim w=5.6u l=5.6u
xci1p09 g1p  v1p  cap_cmim w=5.6u l=5.6u
xci1p10 g1p  v1p  cap_cmim w=5.6u l=5.6u
xci1p11 g1p  v1p  cap_cmim w=5.6u l=5.6u
xci1p12 g1p  v1p  cap_cmim w=5.6u l=5.6u
xci1p13 g1p  v1p  cap_cmim w=5.6u l=5.6u
xci1p14 g1p  v1p  cap_cmim w=5.6u l=5.6u
xci1p15 g1p  v1p  cap_cmim w=5.6u l=5.6u
xci1p16 g1p  v1p  cap_cmim w=5.6u l=5.6u
xci1p17 g1p  v1p  cap_cmim w=5.6u l=5.6u
xci1p18 g1p  v1p  cap_cmim w=5.6u l=5.6u
xci1p19 g1p  v1p  cap_cmim w=5.6u l=5.6u
xci1p20 g1p  v1p  cap_cmim w=5.6u l=5.6u
xci1n01 g1n  v1n  cap_cmim w=5.6u l=5.6u
xci1n02 g1n  v1n  cap_cmim w=5.6u l=5.6u
xci1n03 g1n  v1n  cap_cmim w=5.6u l=5.6u
xci1n04 g1n  v1n  cap_cmim w=5.6u l=5.6u
xci1n05 g1n  v1n  cap_cmim w=5.6u l=5.6u
xci1n06 g1n  v1n  cap_cmim w=5.6u l=5.6u
xci1n07 g1n  v1n  cap_cmim w=5.6u l=5.6u
xci1n08 g1n  v1n  cap_cmim w=5.6u l=5.6u
xci1n09 g1n  v1n  cap_cmim w=5.6u l=5.6u
xci1n10 g1n  v1n  cap_cmim w=5.6u l=5.6u
xci1n11 g1n  v1n  cap_cmim w=5.6u l=5.6u
xci1n12 g1n  v1n  cap_cmim w=5.6u l=5.6u
xci1n13 g1n  v1n  cap_cmim w=5.6u l=5.6u
xci1n14 g1n  v1n  cap_cmim w=5.6u l=5.6u
xci1n15 g1n  v1n  cap_cmim w=5.6u l=5.6u
xci1n16 g1n  v1n  cap_cmim w=5.6u l=5.6u
xci1n17 g1n  v1n  cap_cmim w=5.6u l=5.6u
xci1n18 g1n  v1n  cap_cmim w=5.6u l=5.6u
xci1n19 g1n  v1n  cap_cmim w=5.6u l=5.6u
xci1n20 g1n  v1n  cap_cmim w=5.6u l=5.6u

* ---- Clear across Ci1, p1 of the conv cycle --------------------------------------
xmc1pn  g1p  clr  v1p  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmc1pp  g1p  clrb v1p  vdd  sg13_hv_pmos w=2u l=0.4u  ng=1
xmc1nn  g1n  clr  v1n  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmc1np  g1n  clrb v1n  vdd  sg13_hv_pmos w=2u l=0.4u  ng=1

* ---- OTA1 input swap -----------------------------------------------------------
xmh1an  g1p  cha  a1n  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmh1ap  g1p  chab a1n  vdd  sg13_hv_pmos w=2u l=0.4u  ng=1
xmh2an  g1n  cha  a1p  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmh2ap  g1n  chab a1p  vdd  sg13_hv_pmos w=2u l=0.4u  ng=1
xmh1bn  g1p  chb  a1p  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmh1bp  g1p  chbb a1p  vdd  sg13_hv_pmos w=2u l=0.4u  ng=1
xmh2bn  g1n  chb  a1n  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmh2bp  g1n  chbb a1n  vdd  sg13_hv_pmos w=2u l=0.4u  ng=1

* ---- OTA1 output swap ------------------------------------------------------------
xmk1an  o1p  cha  v1p  vss  sg13_hv_nmos w=4u l=0.45u ng=1
xmk1ap  o1p  chab v1p  vdd  sg13_hv_pmos w=8u l=0.4u  ng=2
xmk2an  o1n  cha  v1n  vss  sg13_hv_nmos w=4u l=0.45u ng=1
xmk2ap  o1n  chab v1n  vdd  sg13_hv_pmos w=8u l=0.4u  ng=2
xmk1bn  o1p  chb  v1n  vss  sg13_hv_nmos w=4u l=0.45u ng=1
xmk1bp  o1p  chbb v1n  vdd  sg13_hv_pmos w=8u l=0.4u  ng=2
xmk2bn  o1n  chb  v1p  vss  sg13_hv_nmos w=4u l=0.45u ng=1
xmk2bp  o1n  chbb v1p  vdd  sg13_hv_pmos w=8u l=0.4u  ng=2

* ============================================================================
* Second integrator
* ============================================================================

* ---- Cs2 bottom plates: v1p, v1n in p1, shorted in p2 ----------------------------
xms2pn  v1p  p1   bs2p vss  sg13_hv_nmos w=1u l=0.45u ng=1
xms2pp  v1p  p1b  bs2p vdd  sg13_hv_pmos w=2u l=0.4u  ng=1
xms2nn  v1n  p1   bs2n vss  sg13_hv_nmos w=1u l=0.45u ng=1
xms2np  v1n  p1b  bs2n vdd  sg13_hv_pmos w=2u l=0.4u  ng=1
xms2sn  bs2p p2   bs2n vss  sg13_hv_nmos w=1u l=0.45u ng=1
xms2sp  bs2p p2b  bs2n vdd  sg13_hv_pmos w=2u l=0.4u  ng=1

* ---- Cs2 top plates ----------------------------------------------------------------
xmt2pvn ts2p p1e  vcm  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmt2pvp ts2p p1eb vcm  vdd  sg13_hv_pmos w=2u l=0.4u  ng=1
xmt2nvn ts2n p1e  vcm  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmt2nvp ts2n p1eb vcm  vdd  sg13_hv_pmos w=2u l=0.4u  ng=1
xmt2pgn ts2p p2e  g2p  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmt2pgp ts2p p2eb g2p  vdd  sg13_hv_pmos w=2u l=0.4u  ng=1
xmt2ngn ts2n p2e  g2n  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmt2ngp ts2n p2eb g2n  vdd  sg13_hv_pmos w=2u l=0.4u  ng=1

* ---- Cs2, five units a side --------------------------------------------------
xcs2p1  ts2p bs2p cap_cmim w=5.6u l=5.6u
xcs2p2  ts2p bs2p cap_cmim w=5.6u l=5.6u
xcs2p3  ts2p bs2p cap_cmim w=5.6u l=5.6u
xcs2p4  ts2p bs2p cap_cmim w=5.6u l=5.6u
xcs2p5  ts2p bs2p cap_cmim w=5.6u l=5.6u
xcs2n1  ts2n bs2n cap_cmim w=5.6u l=5.6u
xcs2n2  ts2n bs2n cap_cmim w=5.6u l=5.6u
xcs2n3  ts2n bs2n cap_cmim w=5.6u l=5.6u
xcs2n4  ts2n bs2n cap_cmim w=5.6u l=5.6u
xcs2n5  ts2n bs2n cap_cmim w=5.6u l=5.6u

* ---- Cr2 bottom plates ----------------------------------------------------------------
xmr2pn  br2p p1   vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmr2nn  br2n p1   vbg  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmr2np  br2n p1b  vbg  vdd  sg13_hv_pmos w=2u l=0.4u  ng=1
xmr2sn  br2p p2   br2n vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmr2sp  br2p p2b  br2n vdd  sg13_hv_pmos w=2u l=0.4u  ng=1

* ---- Cr2 top plates -------------------------------------------------------------------
xmu2pvn tr2p p1e  vcm  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmu2pvp tr2p p1eb vcm  vdd  sg13_hv_pmos w=2u l=0.4u  ng=1
xmu2nvn tr2n p1e  vcm  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmu2nvp tr2n p1eb vcm  vdd  sg13_hv_pmos w=2u l=0.4u  ng=1
xmu2pzn tr2p rn   vcm  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmu2pzp tr2p rnb  vcm  vdd  sg13_hv_pmos w=2u l=0.4u  ng=1
xmu2nzn tr2n rn   vcm  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmu2nzp tr2n rnb  vcm  vdd  sg13_hv_pmos w=2u l=0.4u  ng=1
xmu2pgn tr2p ry   g2p  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmu2pgp tr2p ryb  g2p  vdd  sg13_hv_pmos w=2u l=0.4u  ng=1
xmu2ngn tr2n ry   g2n  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmu2ngp tr2n ryb  g2n  vdd  sg13_hv_pmos w=2u l=0.4u  ng=1

* ---- Cr2, four units a side -----------------------------------------------------------
xcr2p1  tr2p br2p cap_cmim w=5.6u l=5.6u
xcr2p2  tr2p br2p cap_cmim w=5.6u l=5.6u
xcr2p3  tr2p br2p cap_cmim w=5.6u l=5.6u
xcr2p4  tr2p br2p cap_cmim w=5.6u l=5.6u
xcr2n1  tr2n br2n cap_cmim w=5.6u l=5.6u
xcr2n2  tr2n br2n cap_cmim w=5.6u l=5.6u
xcr2n3  tr2n br2n cap_cmim w=5.6u l=5.6u
xcr2n4  tr2n br2n cap_cmim w=5.6u l=5.6u

* ---- Ci2, ten units a side, g2p to v2p --------------------------------------------------
xci2p01 g2p  v2p  cap_cmim w=5.6u l=5.6u
xci2p02 g2p  v2p  cap_cmim w=5.6u l=5.6u
xci2p03 g2p  v2p  cap_cmim w=5.6u l=5.6u
xci2p04 g2p  v2p  cap_cmim w=5.6u l=5.6u
xci2p05 g2p  v2p  cap_cmim w=5.6u l=5.6u
xci2p06 g2p  v2p  cap_cmim w=5.6u l=5.6u
xci2p07 g2p  v2p  cap_cmim w=5.6u l=5.6u
xci2p08 g2p  v2p  cap_cmim w=5.6u l=5.6u
xci2p09 g2p  v2p  cap_cmim w=5.6u l=5.6u
xci2p10 g2p  v2p  cap_cmim w=5.6u l=5.6u
xci2n01 g2n  v2n  cap_cmim w=5.6u l=5.6u
xci2n02 g2n  v2n  cap_cmim w=5.6u l=5.6u
xci2n03 g2n  v2n  cap_cmim w=5.6u l=5.6u
xci2n04 g2n  v2n  cap_cmim w=5.6u l=5.6u
xci2n05 g2n  v2n  cap_cmim w=5.6u l=5.6u
xci2n06 g2n  v2n  cap_cmim w=5.6u l=5.6u
xci2n07 g2n  v2n  cap_cmim w=5.6u l=5.6u
xci2n08 g2n  v2n  cap_cmim w=5.6u l=5.6u
xci2n09 g2n  v2n  cap_cmim w=5.6u l=5.6u
xci2n10 g2n  v2n  cap_cmim w=5.6u l=5.6u

* ---- Clear across Ci2 -----------------------------------------------------------------
xmc2pn  g2p  clr  v2p  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmc2pp  g2p  clrb v2p  vdd  sg13_hv_pmos w=2u l=0.4u  ng=1
xmc2nn  g2n  clr  v2n  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xmc2np  g2n  clrb v2n  vdd  sg13_hv_pmos w=2u l=0.4u  ng=1

.ends dsmnet
