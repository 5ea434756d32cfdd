core_ron measurement known-answer deck
* ============================================================================
* core_ron_known.sp : known switch resistances through core_ron.meas
* ============================================================================
* A stand-in core: each switch is a resistor behind an ideal switch that its
* gate closes above 1.65 V. The sources and gate levels are those of
* core_ron.sp, with everything the measure does not read left out.

.param r_so1a=150 r_so1b=180 r_so2a=210 r_so2b=240
.param r_si=100

.model closed sw vt=1.65 vh=0 ron=1m roff=1t

.subckt core inp inn so1 so1b so2 so2b sc scb si1 si1b si2 si2b yp yn xp xn
+ ntail_p ntail_n n1p n1n vdd vss
rso1a  inp  a1   {r_so1a}
sso1a  a1   ca   so1  vss  closed
rso1b  inn  b1   {r_so1b}
sso1b  b1   cb   so1  vss  closed
rso2a  inp  a2   {r_so2a}
sso2a  a2   cb   so2  vss  closed
rso2b  inn  b2   {r_so2b}
sso2b  b2   ca   so2  vss  closed
rsi1a  ca   a3   {r_si}
ssi1a  a3   yp   si1  vss  closed
rsi1b  cb   b3   {r_si}
ssi1b  b3   yn   si1  vss  closed
.ends core

vvdd   vdd  0 3.3
vhi    hi   0 3.3
vlo    lo   0 0

.param ron_cm=1.27 ron_dv=5m
vina   inpa 0 {ron_cm + ron_dv}
vinna  inna 0 {ron_cm + ron_dv}
vinb   inpb 0 {ron_cm + ron_dv}
vinnb  innb 0 {ron_cm + ron_dv}
vypa   ypa  0 {ron_cm - ron_dv}
vyna   yna  0 {ron_cm - ron_dv}
vypb   ypb  0 {ron_cm - ron_dv}
vynb   ynb  0 {ron_cm - ron_dv}

*      inp  inn  so1 so1b so2 so2b sc scb si1 si1b si2 si2b yp  yn  xp xn ntail_p ntail_n n1p n1n
xa     inpa inna hi  lo   lo  hi   lo hi  hi  lo   lo  hi   ypa yna 0  0  0       0       0   0
+      vdd  0    core
xb     inpb innb lo  hi   hi  lo   lo hi  hi  lo   lo  hi   ypb ynb 0  0  0       0       0   0
+      vdd  0    core

.include $ROOT/benches/core_ron.meas
.end
