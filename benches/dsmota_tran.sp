* dsmota_tran : clocked integrator from a supply ramp, CM and settling
* ============================================================================
* dsmota_tran.sp : clocked integrator from a supply ramp, CM and settling
* ============================================================================
* The first integrator on kit switches: Cs1 + Cr1 (0.65 pF a side) samples a
* differential input in p1 and gives its charge to Ci1 in p2; Cs2 samples
* each output in p1 and is reset to vcm in p2. The input swaps its sign
* every cycle, so the outputs step by 0.65 x 0.2 V = 130 mV differential
* each p2, up and back. Supply, vcm, bias and phase levels ramp from 0 to
* vdd in 10 us.

.param tramp=10u tstop=40u

* ---- Supply ramp, vcm and bias ------------------------------------------------
vvdd   vdd   0 pwl(0 0 {tramp} {vdd})
rcm1   vdd   vcm 2meg
rcm2   vcm   0   2meg
ccm    vcm   0   2p
* PTAT bias, rising with the supply
bib    vdd   ib  i = 5u*(temper + 273.15)/300.15*min(1, v(vdd)/{vdd})

* ---- Phases at the supply's level: 1 MHz, 0.49 us high, 2 ns edges --------------
vc1    c1    0 pulse(0 1 5n 2n 2n 0.488u 1u)
vc2    c2    0 pulse(0 1 505n 2n 2n 0.488u 1u)
bp1    p1s   0 v = v(vdd)*v(c1)
bp1b   p1bs  0 v = v(vdd)*(1 - v(c1))
bp2    p2s   0 v = v(vdd)*v(c2)
bp2b   p2bs  0 v = v(vdd)*(1 - v(c2))
rp1    p1s   p1   200
rp1b   p1bs  p1b  200
rp2    p2s   p2   200
rp2b   p2bs  p2b  200

* ---- Clear: Ci1 shorted in p1 up to the end of the ramp, as at a frame start ----
bclr   clrs  0 v = v(vdd)*v(c1)*(time < {tramp + 1u} ? 1 : 0)
bclrb  clrbs 0 v = v(vdd) - v(clrs)
rclr   clrs  clr  200
rclrb  clrbs clrb 200

* ---- Input: +-0.1 V a side about vdd/2, sign swapped in every p2 -------------------
vsq    sq    0 pulse(-0.1 0.1 705n 2n 2n 0.998u 2u)
bxp    xps   0 v = v(vdd)/2 + v(sq)
bxn    xns   0 v = v(vdd)/2 - v(sq)
rxp    xps   xp  1k
rxn    xns   xn  1k

* ---- Switches: transmission gates of the integrator --------------------------------
.subckt benchtg a b g gb vdd vss
xmn    a  g   b  vss  sg13_hv_nmos w=2u l=0.45u ng=1
xmp    a  gb  b  vdd  sg13_hv_pmos w=4u l=0.4u  ng=1
.ends benchtg

* ---- Integrator ----------------------------------------------------------------------
xota   sump sumn outp outn vcm ib p1 p1b p2 p2b vdd 0 dsmota
xcip   sump  outn  cap_cmim w=25.8u l=25.8u
xcin   sumn  outp  cap_cmim w=25.8u l=25.8u
xclp   sump  outn  clr clrb vdd 0 benchtg
xcln   sumn  outp  clr clrb vdd 0 benchtg
* sampling: top plates to vcm and bottom plates to x in p1
xcsp   ctp   cbp   cap_cmim w=20.8u l=20.8u
xcsn   ctn   cbn   cap_cmim w=20.8u l=20.8u
xt1p   ctp   vcm   p1 p1b vdd 0 benchtg
xt1n   ctn   vcm   p1 p1b vdd 0 benchtg
xb1p   cbp   xp    p1 p1b vdd 0 benchtg
xb1n   cbn   xn    p1 p1b vdd 0 benchtg
* integration: top plates to the summing nodes, bottom plates shorted
xt2p   ctp   sump  p2 p2b vdd 0 benchtg
xt2n   ctn   sumn  p2 p2b vdd 0 benchtg
xb2    cbp   cbn   p2 p2b vdd 0 benchtg
* next stage: Cs2 on each output in p1, back to vcm in p2
xc2p   c2p   vcm   cap_cmim w=11.5u l=11.5u
xc2n   c2n   vcm   cap_cmim w=11.5u l=11.5u
xs2p   outp  c2p   p1 p1b vdd 0 benchtg
xs2n   outn  c2n   p1 p1b vdd 0 benchtg
xr2p   c2p   vcm   p2 p2b vdd 0 benchtg
xr2n   c2n   vcm   p2 p2b vdd 0 benchtg
cwsp   sump  0     50f
cwsn   sumn  0     50f
cwop   outp  0     50f
cwon   outn  0     50f

.save v(outp) v(outn) v(vcm) v(vdd)
.tran 1n {tstop}

.control
run

* ---- Common mode at the end of each p2, and of the last p1 ----------------------
* settled once every later p2 ends within 10 mV of vcm
let cm = (v(outp) + v(outn))/2 - v(vcm)
let cycle = 11
let cm_settle_us = 11
while cycle < 40
  let t_end = (cycle + 0.99)*1e-6
  meas tran cm_end find cm at=$&t_end > /dev/null
  if abs(cm_end) > 0.01
    let cm_settle_us = cycle + 1
  end
  let cycle = cycle + 1
end
meas tran cm_p2 find cm at=39.99u > /dev/null
meas tran cm_p1 find cm at=39.49u > /dev/null
let cm_p2_mv = 1e3*cm_p2
let cm_p1_mv = 1e3*cm_p1

* ---- Settling of the last step, from p2 rising to 0.1% of the step ------------------
let vod = v(outp) - v(outn)
meas tran vod_end find vod at=39.99u > /dev/null
meas tran vod_start find vod at=39.5u > /dev/null
let step_mv = 1e3*abs(vod_end - vod_start)
let tol = 1e-3*abs(vod_end - vod_start)
let err = abs(vod - vod_end) - tol
meas tran t_set when err=0 cross=last from=39.5u to=39.99u > /dev/null
let settle_ns = (t_set - 39.505u)*1e9

echo "tran_cm_p1_mv = $&cm_p1_mv"
echo "tran_cm_p2_mv = $&cm_p2_mv"
echo "tran_cm_settle_us = $&cm_settle_us"
echo "tran_step_mv = $&step_mv"
echo "tran_settle_ns = $&settle_ns"
.endc
.end
