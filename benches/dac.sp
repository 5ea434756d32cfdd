trim DAC span, LSB and half step
* ============================================================================
* dac.sp : trim DAC span, LSB and half step
* ============================================================================

* ---- supplies ---------------------------------------------------------------
vdd    vdd    0  pwl(0 0 10u {vdd})

* ---- bias and DAC, X nodes held by sources ----------------------------------
xbias  ibcv   ibdac  ctat   ctat   vdd    0      bias
xmld   ibcv   ibcv   vdd    vdd    sg13_hv_pmos w=4u l=2u ng=1
xdac   t5 t4 t3 t2 t1 t0 th xp xn ibdac vdd 0 trimdac

* X at 0.44 V for windows 1-5 (20-40 us), at 1.3 V for windows 6-10
vxp    xp     0  pwl(0 0.44 40u 0.44 40.01u 1.3)
vxn    xn     0  pwl(0 0.44 40u 0.44 40.01u 1.3)

* ---- Ri unit of the conveyor, 10 mV across it at the X level ----------------
xri    ra     rb     0      rppd   w=2u l=19.1u
vra    ra     0  pwl(0 0.45 40u 0.45 40.01u 1.31)
vrb    rb     0  pwl(0 0.44 40u 0.44 40.01u 1.3)

* ---- codes: 0, 63, 31, 32, 32 with th, 4 us each, twice -------------------
.param e = 10n
vt5    t5     0  pwl(0 0 24u 0 {24u+e} {vdd} 28u {vdd} {28u+e} 0 32u 0 {32u+e} {vdd}
+                      40u {vdd} {40u+e} 0 44u 0 {44u+e} {vdd} 48u {vdd} {48u+e} 0 52u 0 {52u+e} {vdd})
vt4    t4     0  pwl(0 0 24u 0 {24u+e} {vdd} 32u {vdd} {32u+e} 0 44u 0 {44u+e} {vdd} 52u {vdd} {52u+e} 0)
vt3    t3     0  pwl(0 0 24u 0 {24u+e} {vdd} 32u {vdd} {32u+e} 0 44u 0 {44u+e} {vdd} 52u {vdd} {52u+e} 0)
vt2    t2     0  pwl(0 0 24u 0 {24u+e} {vdd} 32u {vdd} {32u+e} 0 44u 0 {44u+e} {vdd} 52u {vdd} {52u+e} 0)
vt1    t1     0  pwl(0 0 24u 0 {24u+e} {vdd} 32u {vdd} {32u+e} 0 44u 0 {44u+e} {vdd} 52u {vdd} {52u+e} 0)
vt0    t0     0  pwl(0 0 24u 0 {24u+e} {vdd} 32u {vdd} {32u+e} 0 44u 0 {44u+e} {vdd} 52u {vdd} {52u+e} 0)
vth    th     0  pwl(0 0 36u 0 {36u+e} {vdd} 40u {vdd} {40u+e} 0 56u 0 {56u+e} {vdd})

.save i(vxp) i(vxn) i(vra) v(ra) v(rb)
.tran 20n 60u uic

* ---- probes for the measurement ---------------------------------------------
.control
run
let ixp = i(vxp)
let ixn = i(vxn)
let vri = v(ra) - v(rb)
let iri = -i(vra)
.endc

.include $ROOT/benches/dac.meas
.end
