startup measurement, bias that never starts
* ============================================================================
* startup_dead.sp : zero current reads the whole run
* ============================================================================

vcv    cv     0  0
vdac   dac    0  0
vsu    su     0  0
vbias  bias   0  0
rcv    cv     0  1
rdac   dac    0  1
rsu    su     0  1
rbias  bias   0  1

.tran 10n 60u

.control
run
let icv   = v(cv)
let idac  = v(dac)
let isu   = v(su)
let ibias = v(bias)
.endc

.include $ROOT/benches/startup.meas
.end
