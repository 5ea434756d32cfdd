trim DAC transfer over all 64 codes
* ============================================================================
* trim_sweep.sp : trim DAC transfer over all 64 codes
* ============================================================================
* Plot bench (make plots); no row reads it.

* ---- Supplies ----------------------------------------------------------------
vdd    vdd    0  pwl(0 0 10u {vdd})

* ---- Bias and DAC, X nodes held at the sensor's level ------------------------
xbias  ibcv   ibdac  ctat   ctat   vdd    0      bias
xmld   ibcv   ibcv   vdd    vdd    sg13_hv_pmos w=4u l=2u ng=1
xdac   t5 t4 t3 t2 t1 t0 th xp xn ibdac vdd 0 trimdac
vxp    xp     0  0.44
vxn    xn     0  0.44

* ---- Ri unit of the conveyor, 10 mV across it ----------------------------------
xri    ra     rb     0      rppd   w=2u l=19.1u
vra    ra     0  0.45
vrb    rb     0  0.44

* ---- Codes as a binary count, 2 us a code from 20 us ----------------------------
* Bit k is a square wave of period 4 us * 2^k, so code n holds 20+2n to 22+2n us.
.param e = 10n
vt0    t0     0  pulse(0 {vdd} {20u+2u}   {e} {e} {2u-e}   4u)
vt1    t1     0  pulse(0 {vdd} {20u+4u}   {e} {e} {4u-e}   8u)
vt2    t2     0  pulse(0 {vdd} {20u+8u}   {e} {e} {8u-e}   16u)
vt3    t3     0  pulse(0 {vdd} {20u+16u}  {e} {e} {16u-e}  32u)
vt4    t4     0  pulse(0 {vdd} {20u+32u}  {e} {e} {32u-e}  64u)
vt5    t5     0  pulse(0 {vdd} {20u+64u}  {e} {e} {64u-e}  128u)
vth    th     0  0

.save i(vxp) i(vxn) i(vra) v(ra) v(rb)
.tran 20n 148u uic

.control
run
let ixp = i(vxp)
let ixn = i(vxn)
let vri = v(ra) - v(rb)
let iri = -i(vra)
.endc

.include $ROOT/benches/trim_sweep.meas
.end
