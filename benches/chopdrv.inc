* ============================================================================
* chopdrv.inc : chopper gate crossings in the whole channel
* ============================================================================
* The drivers run inside the channel, so every gate net carries its real
* switches, dummies, demodulator gates and wire loads, with the core, the
* conveyors and the demodulators at their operating points. Phases from
* phases.inc (chopping from t0 + 1 us), calibration through its level
* shifter. Timeline in chopdrv.meas, from t0.
*
* The supplies ramp 0-10 us, as in whole.inc, so that no operating point is
* solved: with the channel at fixed supplies, the operating point converged
* only through the transient fallback, and not at all at slow with the outer
* enable rewired (notes/fault-lockout-slow-op.md). t0 = 20 us leaves 10 us
* after the ramp, beyond the bias start-up (7.6 us at slow, 125 C, bench
* startup, CI of 4b213b6).
* The deck sets sensor_k before including this file.
.param t0=20u
.csparam t0={t0}

* ---- Solver -------------------------------------------------------------------
* KLU ran these transients 13% faster than the default solver with the same
* figures (chan at tt, notes/bench-cpu-budget.md). Never on a noise deck.
.options klu

* ---- Supplies ----------------------------------------------------------------
vvdd   vdd  0 pwl(0 0 10u {vdd})
vvddd  vddd 0 pwl(0 0 10u {vddd})

* ---- Sensor, phases, calibration -----------------------------------------------
.param sensor_dv=0 tchop={t0+1u}
vcms   cmstep 0 0
.include $ROOT/benches/sensor.inc
.include $ROOT/benches/phases.inc
vcal   cal    0 pwl(0 0 10u {vddd} {t0+2u} {vddd} {t0+2.002u} 0 {t0+28u} 0
+                   {t0+28.002u} {vddd} {t0+30u} {vddd} {t0+30.002u} 0)
vstr   strobe 0 0
vth    th     0 0
vt5    t5     0 pwl(0 0 10u {vddd})
vt4    t4     0 0
vt3    t3     0 0
vt2    t2     0 0
vt1    t1     0 0
vt0    t0     0 0

* ---- Channel and loads -----------------------------------------------------------
.include $ROOT/ip/tsia.sp
xtsia  inp inn outp outn ph1i ph2i ph1o ph2o cal strobe th t5 t4 t3 t2 t1 t0
+      cmp_q vdd vddd 0 tsia
cloadp outp 0 2p
cloadn outn 0 2p

* ---- Turn-on levels --------------------------------------------------------------
* Replicas at 100 nA W/L, sources at the common mode of the nets they switch
* and bulks on vss as in the channel: the gate-source voltage is the level
* that a switch's gate must pass above its lower terminal.
esw    ssw  0    vol = '(v(inp) + v(inn))/2'
isw    vdd  gsw  4u
xrsw   gsw  gsw  ssw  0    sg13_hv_nmos w=18u  l=0.45u ng=2
edm    sdm  0    vol = '(v(xtsia.xdem.dp) + v(xtsia.xdem.dn))/2'
idm    vdd  gdm  1.333u
xrdm   gdm  gdm  sdm  0    sg13_hv_nmos w=6u   l=0.45u ng=1

.control
save v(vdd) v(inp) v(inn) v(gsw) v(ssw) v(gdm) v(sdm)
+    v(xtsia.so1) v(xtsia.so1b) v(xtsia.so2) v(xtsia.so2b) v(xtsia.sc) v(xtsia.scb)
+    v(xtsia.si1) v(xtsia.si1b) v(xtsia.si2) v(xtsia.si2b)
+    v(xtsia.do1) v(xtsia.do1b) v(xtsia.do2) v(xtsia.do2b)
+    v(xtsia.xcore.ca) v(xtsia.xcore.cb)
+    v(xtsia.yp) v(xtsia.yn) v(xtsia.xdem.dp) v(xtsia.xdem.dn)
let t_stop = t0 + 42e-6
tran 10n $&t_stop

* ---- Supply and levels -----------------------------------------------------------
let vdd_v = v(vdd)
let lv_sw = v(gsw) - v(ssw)
let lv_dm = v(gdm) - v(sdm)

* ---- Outer input set: gate, then both terminals of each leg -------------------------
let g_o1p = v(xtsia.so1)
let a_o1p = v(inp)
let b_o1p = v(xtsia.xcore.ca)
let g_o1n = v(xtsia.so1)
let a_o1n = v(inn)
let b_o1n = v(xtsia.xcore.cb)
let g_o2p = v(xtsia.so2)
let a_o2p = v(inp)
let b_o2p = v(xtsia.xcore.cb)
let g_o2n = v(xtsia.so2)
let a_o2n = v(inn)
let b_o2n = v(xtsia.xcore.ca)

* ---- Calibration short ---------------------------------------------------------------
let g_scp = v(xtsia.sc)
let a_scp = v(inp)
let b_scp = v(xtsia.xcore.ca)
let g_scn = v(xtsia.sc)
let a_scn = v(inp)
let b_scn = v(xtsia.xcore.cb)

* ---- Inner input set -----------------------------------------------------------------
let g_i1p = v(xtsia.si1)
let a_i1p = v(xtsia.xcore.ca)
let b_i1p = v(xtsia.yp)
let g_i1n = v(xtsia.si1)
let a_i1n = v(xtsia.xcore.cb)
let b_i1n = v(xtsia.yn)
let g_i2p = v(xtsia.si2)
let a_i2p = v(xtsia.xcore.ca)
let b_i2p = v(xtsia.yn)
let g_i2n = v(xtsia.si2)
let a_i2n = v(xtsia.xcore.cb)
let b_i2n = v(xtsia.yp)

* ---- Outer demodulator, n gates --------------------------------------------------------
* read at the common mode of dp and dn: at full output a leg's own terminal can
* sit within a threshold of vdd (3.0 V, 125 C), where its p device alone conducts
let cm_dem = (v(xtsia.xdem.dp) + v(xtsia.xdem.dn))/2
let g_d1p = v(xtsia.do1)
let a_d1p = cm_dem
let b_d1p = cm_dem
let g_d1n = v(xtsia.do1)
let a_d1n = cm_dem
let b_d1n = cm_dem
let g_d2p = v(xtsia.do2)
let a_d2p = cm_dem
let b_d2p = cm_dem
let g_d2n = v(xtsia.do2)
let a_d2n = cm_dem
let b_d2n = cm_dem

* ---- Complements (dummy and p gates) ---------------------------------------------------
let c_o1 = v(xtsia.so1b)
let c_o2 = v(xtsia.so2b)
let c_sc = v(xtsia.scb)
let c_i1 = v(xtsia.si1b)
let c_i2 = v(xtsia.si2b)
let c_d1 = v(xtsia.do1b)
let c_d2 = v(xtsia.do2b)
.endc

.include $ROOT/benches/chopdrv.meas
