* ============================================================================
* dsmota.sp : modulator OTA, folded cascode with SC CMFB
* ============================================================================
* outp - outn rises with inp - inn, so an integrator's feedback capacitors
* run from outp to inn and from outn to inp. At 27 C the cell draws 22.4 uA
* from vdd (two 9.7 uA sources and three 1 uA bias branches) besides the
* 5 uA that enters ib, all of it PTAT.
.subckt dsmota inp inn outp outn vcm ib p1 p1b p2 p2b vdd vss

* ---- NMOS mirror: 0.5 uA/um at L 4 um, Vdsat near 0.2 V -------------------
* ib is the reference of the tail, the bias branches and the level that the
* SC CMFB's cs takes for the sinks' gate; the sinks run at its density.
xmib   ib    ib    vss   vss   sg13_hv_nmos w=10u  l=4u   ng=2
xmt    tail  ib    vss   vss   sg13_hv_nmos w=24u  l=4u   ng=6
xmbp   vbp   ib    vss   vss   sg13_hv_nmos w=2u   l=4u   ng=1
xmbc   nbc   ib    vss   vss   sg13_hv_nmos w=2u   l=4u   ng=1

* ---- PMOS sources: 0.5 uA/um at L 2 um ----------------------------------------
xmpd   vbp   vbp   vdd   vdd   sg13_hv_pmos w=2u   l=2u   ng=1
xmpp   fp    vbp   vdd   vdd   sg13_hv_pmos w=20u  l=2u   ng=5
xmpn   fn    vbp   vdd   vdd   sg13_hv_pmos w=20u  l=2u   ng=5
xmbn   nbn   vbp   vdd   vdd   sg13_hv_pmos w=2u   l=2u   ng=1

* ---- Cascode gates ------------------------------------------------------------
* Each gate is a quarter-current replica of its cascode on top of I R, so the
* source or sink under the cascode keeps I R = 0.35 V at 27 C. I R is PTAT
* like the devices' Vdsat. The replica's bulk sits on the rail as the
* cascode's does, so both see the same body effect.
xrpc   vdd   rpc   vss         rppd         w=1u   l=1346u
xmpcd  nbc   nbc   rpc   vdd   sg13_hv_pmos w=4u   l=1u   ng=1
xmncd  nbn   nbn   rnc   vss   sg13_hv_nmos w=4u   l=2u   ng=1
xrnc   rnc   vss   vss         rppd         w=1u   l=1346u

* ---- Input pair: 6 uA a side, near weak inversion ------------------------------
* 40u/1u gives 130 uS at 6 uA and 70 fF of gate, so the integrator's
* feedback factor stays near 0.56 and its loop crosses 12-15 MHz
xmip   fp    inp   tail  vss   sg13_hv_nmos w=40u  l=1u   ng=4
xmin   fn    inn   tail  vss   sg13_hv_nmos w=40u  l=1u   ng=4

* ---- Folded branches: 4 uA a side ----------------------------------------------
* PMOS cascode L 1 um for gm ro near 700; NMOS cascode L 2 um, because the
* hv NMOS loses most of its output resistance at short L
xmcp   outn  nbc   fp    vdd   sg13_hv_pmos w=16u  l=1u   ng=2
xmcn   outp  nbc   fn    vdd   sg13_hv_pmos w=16u  l=1u   ng=2
xmnp   outn  nbn   sp    vss   sg13_hv_nmos w=16u  l=2u   ng=2
xmnn   outp  nbn   sn    vss   sg13_hv_nmos w=16u  l=2u   ng=2
* sinks under CMFB control, at the density of xmib
xmsp   sp    cmc   vss   vss   sg13_hv_nmos w=8u   l=4u   ng=2
xmsn   sn    cmc   vss   vss   sg13_hv_nmos w=8u   l=4u   ng=2

* ---- Switched-capacitor CMFB ----------------------------------------------------
* cc holds outputs to cmc; in p1 cs takes vcm - v(ib), in p2 it is laid
* across cc, so cmc settles where the output common mode equals vcm. cc 100 fF
* and cs 50 fF: a third of the error goes each cycle, for 150 fF more on each
* output. The two cc about equal the sinks' 180 fF of gate, so cmc follows
* half of the output common mode.
xccp   outp  cmc               cap_cmim     w=8.2u l=8.2u
xccn   outn  cmc               cap_cmim     w=8.2u l=8.2u
xcsp   cop   ccp               cap_cmim     w=5.8u l=5.8u
xcsn   con   ccn               cap_cmim     w=5.8u l=5.8u
* output side: transmission gates, since outputs and vcm sit near vdd/2
xs1np  cop   p1    vcm   vss   sg13_hv_nmos w=1u   l=0.45u ng=1
xs1pp  cop   p1b   vcm   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1
xs2np  cop   p2    outp  vss   sg13_hv_nmos w=1u   l=0.45u ng=1
xs2pp  cop   p2b   outp  vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1
xs1nn  con   p1    vcm   vss   sg13_hv_nmos w=1u   l=0.45u ng=1
xs1pn  con   p1b   vcm   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1
xs2nn  con   p2    outn  vss   sg13_hv_nmos w=1u   l=0.45u ng=1
xs2pn  con   p2b   outn  vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1
* gate side: NMOS alone, near 0.8 V. Small, with a dummy of half their
* width on cmc, so that the channel charge left on cmc when p2 falls does not
* shift the output common mode in p1.
xs1cp  ccp   p1    ib    vss   sg13_hv_nmos w=0.5u l=0.45u ng=1
xs2cp  ccp   p2    cmc   vss   sg13_hv_nmos w=0.5u l=0.45u ng=1
xs1cn  ccn   p1    ib    vss   sg13_hv_nmos w=0.5u l=0.45u ng=1
xs2cn  ccn   p2    cmc   vss   sg13_hv_nmos w=0.5u l=0.45u ng=1
xsdc   cmc   p2b   cmc   vss   sg13_hv_nmos w=0.5u l=0.45u ng=1

.ends dsmota
