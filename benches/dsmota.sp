* dsmota : OTA in the first integrator's feedback, loop opened at its inputs
* ============================================================================
* dsmota.sp : OTA in the first integrator's feedback, loops opened
* ============================================================================
* The load is that of the first integrator in p2 with the second sampling,
* the heavier of the two: Ci1 from each output back, Cs1 + Cr1 from each
* summing node through two switches to ground, Cs2 behind its switch on each
* output, 50 fF of wire on every node. The CMFB is held in p2, so its
* sampling capacitors hang on the outputs as well.

* ---- Supplies and references ---------------------------------------------------
vvdd   vdd   0 {vdd}
vvib   vib   0 {vdd}
vvref  vref  0 {vdd}
rcm1   vref  vcm 2meg
rcm2   vcm   0   2meg
ccm    vcm   0   2p
* PTAT bias from the second beta multiplier: 5 uA at 27 C
bib    vib   ib  i = 5u*(temper + 273.15)/300.15

* ---- CMFB held in p2 -------------------------------------------------------------
vp1    p1    0 0
vp1b   p1b   0 {vdd}
vp2    p2    0 {vdd}
vp2b   p2b   0 0

* ---- OTA and integrator ------------------------------------------------------------
xota   inp inn outp outn vcm ib p1 p1b p2 p2b vdd 0 dsmota
xcip   sump  outn  cap_cmim w=25.8u l=25.8u
xcin   sumn  outp  cap_cmim w=25.8u l=25.8u
rtsp   sump  tsp   2k
xcsp   tsp   bsp   cap_cmim w=20.8u l=20.8u
rbsp   bsp   0     2k
rtsn   sumn  tsn   2k
xcsn   tsn   bsn   cap_cmim w=20.8u l=20.8u
rbsn   bsn   0     2k
cwsp   sump  0     50f
cwsn   sumn  0     50f
rop    outp  o2p   2k
xc2p   o2p   0     cap_cmim w=11.5u l=11.5u
ron    outn  o2n   2k
xc2n   o2n   0     cap_cmim w=11.5u l=11.5u
cwop   outp  0     50f
cwon   outn  0     50f

* ---- Operating point ---------------------------------------------------------------
* The summing nodes and the CMFB gate cmc hold no DC path in the circuit,
* whose switches set them from cycle to cycle. Here rfp and rfn close the
* integrator at DC, and a clamped servo sets cmc so that the output common
* mode sits on vcm, through 1e15 H, which leaves the CMFB loop above 10 Hz.
* Inductors across ci stopped the operating point at -40 C, and a .nodeset
* on the outputs stopped it with the outputs apart.
rfp    sump  outn  1e10
rfn    sumn  outp  1e10
bcm    ocm   0     v = (v(outp) + v(outn))/2
bserv  nsv   0     v = 0.8 + 0.5*tanh(2e3*(v(ocm) - v(vcm)))
lserv  nsv   xota.cmc 1e15

* ---- Loop breaks -------------------------------------------------------------------
vbrp   inp   sump  dc 0 ac 0
ibrp   0     sump  dc 0 ac 0
vbrn   inn   sumn  dc 0 ac 0
ibrn   0     sumn  dc 0 ac 0
* return ratio of the CMFB sinks: injection into their drains
icmp   0     xota.sp dc 0 ac 0
icmn   0     xota.sn dc 0 ac 0

* ---- Sink transconductance and swing -----------------------------------------------
* The sinks are read by their schematic names: a drawn dsmota needs
* signoff sim --schematic for this bench.
.control
set swing = 1.2
set cm_gate = xota.cmc
op
let sink_gm = @n.xota.xmsp.nsg13_hv_nmos[gm]
set cm_gm = "$&sink_gm"
.endc

.include $ROOT/benches/dsmota.meas
.end
