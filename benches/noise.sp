* noise : white input noise at 10 kHz, choppers held, sensor resistance in
* The sensor is replaced by DC sources here because .noise needs an independent
* input source; vnin sits in the plus leg, ahead of its 1 kohm.

* ---- Supplies ----------------------------------------------------------------
vvdd   vdd  0 {vdd}
vvddd  vddd 0 {vddd}

* ---- Sensor at its DC point, 1 kohm and 1 pF a leg -------------------------------
bsenp  sensp0 0 v = 0.65 - 1.8m*(temper-27) + 0.5*ln(8)*8.617333e-5*(temper+273.15)
bsenn  sensn  0 v = 0.65 - 1.8m*(temper-27) - 0.5*ln(8)*8.617333e-5*(temper+273.15)
vnin   sensp  sensp0 dc 0 ac 1
rsenp  sensp inp  1k
csenp  inp   0    1p
rsenn  sensn inn  1k
csenn  inn   0    1p

* ---- Phases held at phase 1, calibration off, mid-code ----------------------------
vph1i  ph1i 0 {vdd}
vph2i  ph2i 0 0
vph1o  ph1o 0 {vdd}
vph2o  ph2o 0 0
vcal   cal    0 0
vstr   strobe 0 0
vth    th     0 0
vt5    t5     0 {vddd}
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

.include $ROOT/benches/noise.meas
.end
