* trim_drift : code found by a search at -40 C, held, read again at 125 C
* Channel with the choppers held by cal and both inputs on inp, as during
* calibration. The search below stands in for the SAR and the comparator
* (sign of the held output, same rounding element), so that the figure shows
* the drift of the trim alone.

* ---- Solver -------------------------------------------------------------------
* KLU ran these transients 13% faster than the default solver with the same
* figures (chan at tt, notes/bench-cpu-budget.md). Never on a noise deck.
.options klu

* ---- Supplies, ramped 0-10 us -------------------------------------------------
vvdd   vdd  0 pwl(0 0 10u {vdd})
vvddd  vddd 0 pwl(0 0 10u {vddd})
.csparam trd_vddd = {vddd}

* ---- Sensor at its DC point, phases held -------------------------------------------
bsenp  sensp 0 v = 0.65 - 1.8m*(temper-27)
bsenn  sensn 0 v = 0.65 - 1.8m*(temper-27)
rsenp  sensp inp  1k
csenp  inp   0    1p
rsenn  sensn inn  1k
csenn  inn   0    1p
vph1i  ph1i 0 {vdd}
vph2i  ph2i 0 0
vph1o  ph1o 0 {vdd}
vph2o  ph2o 0 0

* ---- Calibration inputs, set by the search ----------------------------------------
vcal   cal    0 {vddd}
vstr   strobe 0 0
vth    ths    0 {vddd}
vt5    t5s    0 0
vt4    t4s    0 0
vt3    t3s    0 0
vt2    t2s    0 0
vt1    t1s    0 0
vt0    t0s    0 0

* ---- Edges of about 2 ns on the stepped inputs --------------------------------------
rth    ths    th     100k
cth    th     0      20f
rt5    t5s    t5     100k
ct5    t5     0      20f
rt4    t4s    t4     100k
ct4    t4     0      20f
rt3    t3s    t3     100k
ct3    t3     0      20f
rt2    t2s    t2     100k
ct2    t2     0      20f
rt1    t1s    t1     100k
ct1    t1     0      20f
rt0    t0s    t0     100k
ct0    t0     0      20f

* ---- Channel and loads -----------------------------------------------------------
.include $ROOT/ip/tsia.sp
xtsia  inp inn outp outn ph1i ph2i ph1o ph2o cal strobe th t5 t4 t3 t2 t1 t0
+      cmp_q vdd vddd 0 tsia
cloadp outp 0 2p
cloadn outn 0 2p

.include $ROOT/benches/trim_drift.meas
.end
