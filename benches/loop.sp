* loop : X follower loops and output CM loop, opened for AC with DC kept
* The leaves are wired as in the channel, with the phases held at phase 1 and
* the trim at mid-code. Each X loop opens between the conveyor's X node and
* the core's feedback gate, the CM loop between zcm and cmi, each Z-copy
* tracking loop between the amplifier's output and the cascode gate (1 GH and
* 1 F).

* ---- Supplies ----------------------------------------------------------------
vvdd   vdd  0 {vdd}
vvddd  vddd 0 {vddd}

* ---- Sensor at its DC point ------------------------------------------------------
.param sensor_k=1 sensor_dv=0
vcms   cmstep 0 0
.include $ROOT/benches/sensor.inc

* ---- Held gates: phase 1 of both sets, calibration off ----------------------------
vhi    hi 0 {vdd}
vlo    lo 0 0

* ---- Channel leaves ----------------------------------------------------------------
xcore  inp inn hi lo lo hi lo hi hi lo lo hi yp yn xpg xng ntail_p ntail_n
+      n1p n1n vdd 0 core
xconv  n1p n1n xp xn ntail_p ntail_n zp zn zcm cmi tap tan tgp tgn
+      ibcv vdd 0 conveyor
xdem   zp zn outp outn hi lo lo hi hi lo lo hi vdd 0 demod
xbias  ibcv ibdac vdd 0 bias
xdac   hi lo lo lo lo lo lo xp xn ibdac vdd 0 trimdac
xcmp   outp outn lo cmp_q vdd vddd 0 strongarm
cwxp   xp   0 30f
cwxn   xn   0 30f
cwzp   zp   0 30f
cwzn   zn   0 30f
cloadp outp 0 2p
cloadn outn 0 2p

* ---- Loop breaks ---------------------------------------------------------------------
.param ax_p=0 ax_n=0 ax_cm=0 ac_cm=0 at_p=0 at_n=0
lbxp   xp   xpg  1g
cbxp   xpg  ixp  1
vbxp   ixp  0    dc 0 ac {ax_p + ax_cm}
lbxn   xn   xng  1g
cbxn   xng  ixn  1
vbxn   ixn  0    dc 0 ac {ax_n + ax_cm}
lbcm   zcm  cmi  1g
cbcm   cmi  icm  1
vbcm   icm  0    dc 0 ac {ac_cm}
lbtp   tap  tgp  1g
cbtp   tgp  itp  1
vbtp   itp  0    dc 0 ac {at_p}
lbtn   tan  tgn  1g
cbtn   tgn  itn  1
vbtn   itn  0    dc 0 ac {at_n}

.include $ROOT/benches/loop.meas
.end
