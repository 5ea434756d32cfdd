startup measurement, known answer
* ============================================================================
* startup_known.sp : start-up figures from known waveforms
* ============================================================================
* icv rises to 12 uA at 6 us and falls to 10 uA at 9 us, so it enters the 5%
* band (10.5 uA) at 8.25 us; idac is settled at 2.5 uA from 5 us. isu is
* -25 nA, ibias 16 uA.

vcv    cv     0  pwl(0 0 2u 0 6u 12u 9u 10u 60u 10u)
vdac   dac    0  pwl(0 0 3u 0 5u 2.5u 60u 2.5u)
vsu    su     0  -25n
vbias  bias   0  16u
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
