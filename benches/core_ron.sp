* core_ron : on-resistance of the outer chopper switches
* ============================================================================
* core_ron.sp : on-resistance of the outer chopper switches
* ============================================================================
* Two cores, one a phase: xa holds so1 on (so1a inp -> ca, so1b inn -> cb),
* xb holds so2 on (so2a inp -> cb, so2b inn -> ca). The inner set si1 is on
* in both and takes the test current on to yp and yn. Inputs sit 5 mV above
* 1.27 V (the top of the input CM range with the 0.5 V step), outputs 5 mV
* below, so each switch conducts near 1.27 V with its gate at vdd.

* ---- Supplies ----------------------------------------------------------------
vvdd   vdd  0 {vdd}

* ---- Gate levels ---------------------------------------------------------------
vhi    hi   0 {vdd}
vlo    lo   0 0

* ---- Test sources ----------------------------------------------------------------
.param ron_cm=1.27 ron_dv=5m
vina   inpa 0 {ron_cm + ron_dv}
vinna  inna 0 {ron_cm + ron_dv}
vinb   inpb 0 {ron_cm + ron_dv}
vinnb  innb 0 {ron_cm + ron_dv}
vypa   ypa  0 {ron_cm - ron_dv}
vyna   yna  0 {ron_cm - ron_dv}
vypb   ypb  0 {ron_cm - ron_dv}
vynb   ynb  0 {ron_cm - ron_dv}

* ---- Pairs as in the channel --------------------------------------------------------
* 12 uA a device, X gates at the input CM, n1 held near its working point
vx     xc   0 {ron_cm}
vn1    n1   0 0.7
itpa   vdd  tpa  24u
itna   vdd  tna  24u
itpb   vdd  tpb  24u
itnb   vdd  tnb  24u

* ---- Cores ---------------------------------------------------------------------
*      inp  inn  so1 so1b so2 so2b sc scb si1 si1b si2 si2b yp  yn  xp xn ntail_p ntail_n n1p n1n
xa     inpa inna hi  lo   lo  hi   lo hi  hi  lo   lo  hi   ypa yna xc xc tpa     tna     n1  n1
+      vdd  0    core
xb     inpb innb lo  hi   hi  lo   lo hi  hi  lo   lo  hi   ypb ynb xc xc tpb     tnb     n1  n1
+      vdd  0    core

.include $ROOT/benches/core_ron.meas
.end
