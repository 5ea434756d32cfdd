* conveyor_dc : Z/X transfer and device headroom over input CM
* Core, conveyors, bias, trim DAC at mid-code and demodulators, all held at
* phase 1, inputs from DC sources through the sensor's 1 kohm. The
* measurement reads the core's devices by their schematic names, so the bench
* runs on the schematic (signoff sim --schematic).

* ---- Supplies ----------------------------------------------------------------
vvdd   vdd  0 {vdd}
vvddd  vddd 0 {vddd}

* ---- Inputs, +-71 mV about each CM ----------------------------------------------
.csparam cdc_half = 0.0355
vinp   sensp 0 0.65
vinn   sensn 0 0.65
rsenp  sensp inp  1k
rsenn  sensn inn  1k

* ---- Held gates: phase 1 of both sets, calibration off ----------------------------
vhi    hi 0 {vdd}
vlo    lo 0 0

* ---- Channel leaves ----------------------------------------------------------------
xcore  inp inn hi lo lo hi lo hi hi lo lo hi yp yn xp xn ntail_p ntail_n
+      n1p n1n vdd 0 core
xconv  n1p n1n xp xn ntail_p ntail_n zp zn zcm zcm trkp trkn trkp trkn
+      ibcv vdd 0 conveyor
xdem   zp zn outp outn hi lo lo hi hi lo lo hi vdd 0 demod
xbias  ibcv ibdac ctat ctat vdd 0 bias
xdac   hi lo lo lo lo lo lo xp xn ibdac vdd 0 trimdac
cloadp outp 0 2p
cloadn outn 0 2p

.include $ROOT/benches/conveyor_dc.meas
.end
