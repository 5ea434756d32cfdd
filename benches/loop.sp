* loop : phase margins of the channel's feedback loops, loads kept
* ============================================================================
* loop.sp : phase margins of the channel's feedback loops, loads kept
* ============================================================================
* The leaves are wired as in the channel, with the phases held at phase 1 and
* the trim at mid-code. Each loop is opened at a MOS gate by a series voltage
* source and a shunt current source on the driving side (Tian's double
* injection), so the gate stays on the loop as its load:
*   X loops        xp -> xpg, xn -> xng (gates of the core's X devices)
*   CMFB loop      zcm -> zcmg (gate of the CMFB sense device)
*   tracking loops tap -> tapg, tan -> tang (gates of the Z-copy cascodes)
*   CTAT loop      nv -> nvg (gate of the bias's xmf)
* loop.meas sets the AC amplitudes; every source here is at 0.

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
xconv  n1p n1n xp xn ntail_p ntail_n zp zn zcm zcmg tap tan tapg tang
+      ibcv vdd 0 conveyor
xdem   zp zn outp outn hi lo lo hi hi lo lo hi vdd 0 demod
xbias  ibcv ibdac nv nvg vdd 0 bias
xdac   hi lo lo lo lo lo lo xp xn ibdac vdd 0 trimdac
xcmp   outp outn lo cmp_q vdd vddd 0 strongarm
cwxp   xp   0 30f
cwxn   xn   0 30f
cwzp   zp   0 30f
cwzn   zn   0 30f
cloadp outp 0 2p
cloadn outn 0 2p

* ---- Loop breaks: series voltage to the gate, shunt current at the driver -----------
vbxp   xpg  xp   dc 0 ac 0
ibxp   0    xp   dc 0 ac 0
vbxn   xng  xn   dc 0 ac 0
ibxn   0    xn   dc 0 ac 0
vbcm   zcmg zcm  dc 0 ac 0
ibcm   0    zcm  dc 0 ac 0
vbtp   tapg tap  dc 0 ac 0
ibtp   0    tap  dc 0 ac 0
vbtn   tang tan  dc 0 ac 0
ibtn   0    tan  dc 0 ac 0
vbbias nvg  nv   dc 0 ac 0
ibbias 0    nv   dc 0 ac 0

.include $ROOT/benches/loop.meas
.end
