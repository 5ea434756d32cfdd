* ============================================================================
* dsmbias.sp : modulator bias currents and common-mode reference
* ============================================================================
* ibin is the second beta multiplier's ibcv (10 uA PTAT, sunk by it); the two
* copies are sourced into the OTAs' own NMOS diodes. vcm comes from two
* equal PMOS diodes in series, each bulk on its own source (own n-well), so
* it sits at vdd/2 whatever the process; it carries no DC load, and the
* decoupling holds it while the top plates return to it each cycle.

.subckt dsmbias ibin ib1 ib2 vcm vdd vss

* ---- Current copies, 10 uA to 5 uA each ---------------------------------------
* 16u/2u carries 10 uA near 0.3 V overdrive, as the conveyor's bias line
xmpd   ibin ibin vdd  vdd  sg13_hv_pmos w=16u l=2u  ng=2
xmp1   ib1  ibin vdd  vdd  sg13_hv_pmos w=8u  l=2u  ng=1
xmp2   ib2  ibin vdd  vdd  sg13_hv_pmos w=8u  l=2u  ng=1

* ---- vdd/2 from two diodes --------------------------------------------------------
* In strong inversion at 1.5-1.8 V each, so the current moves only about 3x
* over the corners; four diodes in weak inversion moved it 100x (5 nA at
* slow). 1u/40u: a few hundred nA, about 1 Mohm at vcm.
xmv1   vcm  vcm  vdd  vdd  sg13_hv_pmos w=1u  l=40u ng=1
xmv2   vss  vss  vcm  vcm  sg13_hv_pmos w=1u  l=40u ng=1

* ---- Decoupling, 2 pF ---------------------------------------------------------------
xccm   vcm  vss  cap_cmim w=36u l=36u

.ends dsmbias
