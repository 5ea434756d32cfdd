dac measurement, known answer
* ============================================================================
* dac_known.sp : DAC figures from known currents
* ============================================================================
* Set A (windows 1-5): unit ua, Ri = ra_v/ra_i, code 31 and the half step
* moved by d31_a and dth_a units (a DNL of d31_a LSB, a half step of
* 0.5 + dth_a LSB). Set B (windows 6-10) likewise. Codes in each set: 0, 63,
* 31, 32, 32 with th, in units into xp and into xn before those moves:
*   xp  0.5  63.5  31.5  32.5  32.0
*   xn  63   0     32    31    31.5

.param ua=0.26u  ra_v=10m  ra_i=4u  d31_a=-0.1  dth_a=-0.05
.param ub=0.24u  rb_v=12m  rb_i=5u  d31_b=0.2   dth_b=0.1
.param e=10n

vxp    nxp    0  pwl(0 0 20u 0
+ {20u+e} {0.5*ua}  24u {0.5*ua}  {24u+e} {63.5*ua} 28u {63.5*ua}
+ {28u+e} {(31.5-d31_a)*ua} 32u {(31.5-d31_a)*ua} {32u+e} {32.5*ua} 36u {32.5*ua}
+ {36u+e} {(32-dth_a)*ua}  40u {(32-dth_a)*ua}
+ {40u+e} {0.5*ub}  44u {0.5*ub}  {44u+e} {63.5*ub} 48u {63.5*ub}
+ {48u+e} {(31.5-d31_b)*ub} 52u {(31.5-d31_b)*ub} {52u+e} {32.5*ub} 56u {32.5*ub}
+ {56u+e} {(32-dth_b)*ub}  60u {(32-dth_b)*ub})
vxn    nxn    0  pwl(0 0 20u 0
+ {20u+e} {63*ua}   24u {63*ua}   {24u+e} 0         28u 0
+ {28u+e} {(32+d31_a)*ua} 32u {(32+d31_a)*ua}   {32u+e} {31*ua}   36u {31*ua}
+ {36u+e} {(31.5+dth_a)*ua} 40u {(31.5+dth_a)*ua}
+ {40u+e} {63*ub}   44u {63*ub}   {44u+e} 0         48u 0
+ {48u+e} {(32+d31_b)*ub} 52u {(32+d31_b)*ub} {52u+e} {31*ub} 56u {31*ub}
+ {56u+e} {(31.5+dth_b)*ub} 60u {(31.5+dth_b)*ub})
vvri   nvri   0  pwl(0 {ra_v} 40u {ra_v} {40u+e} {rb_v})
viri   niri   0  pwl(0 {ra_i} 40u {ra_i} {40u+e} {rb_i})
rxp    nxp    0  1
rxn    nxn    0  1
rvri   nvri   0  1
riri   niri   0  1

.tran 10n 60u

.control
run
let ixp = v(nxp)
let ixn = v(nxn)
let vri = v(nvri)
let iri = v(niri)
.endc

.include $ROOT/benches/dac.meas
.end
