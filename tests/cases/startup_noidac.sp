startup measurement, ibdac probe missing
* ============================================================================
* startup_noidac.sp : deck without the ibdac probe
* ============================================================================

vcv    cv     0  pwl(0 0 2u 0 6u 10u 60u 10u)
vsu    su     0  0
vbias  bias   0  16u
rcv    cv     0  1
rsu    su     0  1
rbias  bias   0  1

.tran 10n 60u

.control
run
let icv   = v(cv)
let isu   = v(su)
let ibias = v(bias)
.endc

.include $ROOT/benches/startup.meas
.end
