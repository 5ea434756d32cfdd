* ============================================================================
* gain.inc : channel with a forced trim code, reading the sensor
* ============================================================================
* The deck sets code (0..63) and drives node cmstep before including this
* file, and includes its own measurement file after it.

* ---- Solver -------------------------------------------------------------------
* KLU ran these transients 13% faster than the default solver with the same
* figures (chan at tt, notes/bench-cpu-budget.md). Never on a noise deck.
.options klu

* ---- Supplies, ramped ---------------------------------------------------------
vvdd   vdd  0 pwl(0 0 10u {vdd})
vvddd  vddd 0 pwl(0 0 10u {vddd})

* ---- Sensor and phases ---------------------------------------------------------
.param sensor_k=1 sensor_dv=0 tchop=0
.include $ROOT/benches/sensor.inc
.include $ROOT/benches/phases.inc

* ---- Forced trim, calibration off ----------------------------------------------
vcal   cal    0 0
vstr   strobe 0 0
vth    th     0 0
vt5    t5     0 {vddd*(floor(code/32)-2*floor(code/64))}
vt4    t4     0 {vddd*(floor(code/16)-2*floor(code/32))}
vt3    t3     0 {vddd*(floor(code/8)-2*floor(code/16))}
vt2    t2     0 {vddd*(floor(code/4)-2*floor(code/8))}
vt1    t1     0 {vddd*(floor(code/2)-2*floor(code/4))}
vt0    t0     0 {vddd*(code-2*floor(code/2))}

* ---- Channel and loads -----------------------------------------------------------
.include $ROOT/ip/tsia.sp
xtsia  inp inn outp outn ph1i ph2i ph1o ph2o cal strobe th t5 t4 t3 t2 t1 t0
+      cmp_q vdd vddd 0 tsia
cloadp outp 0 2p
cloadn outn 0 2p

