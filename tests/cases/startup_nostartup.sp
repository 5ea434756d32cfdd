startup measurement, probe missing
* ============================================================================
* startup_nostartup.sp : deck without the start-up probe
* ============================================================================

vcv    cv     0  pwl(0 0 2u 0 6u 10u 60u 10u)
vdac   dac    0  2.5u
vbias  bias   0  16u
rcv    cv     0  1
rdac   dac    0  1
rbias  bias   0  1

.tran 10n 60u

.control
run
let icv   = v(cv)
let idac  = v(dac)
let ibias = v(bias)
.endc

.include $ROOT/benches/startup.meas
.end
