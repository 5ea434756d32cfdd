startup measurement, the later of two outputs
* ============================================================================
* startup_late.sp : the later-settling output decides
* ============================================================================
* Wave A rises to 12 uA at 6 us and falls to 10 uA at 9 us, inside its 5% band
* from 8.25 us. Wave B rises to 3 uA at 10 us and falls to 2 uA at 14 us,
* inside its band (2.1 uA) from 13.6 us. icv and idac take one wave each.

vwa    wa     0  pwl(0 0 2u 0 6u 12u 9u 10u 60u 10u)
vwb    wb     0  pwl(0 0 2u 0 10u 3u 14u 2u 60u 2u)
vsu    su     0  0
vbias  bias   0  16u
rwa    wa     0  1
rwb    wb     0  1
rsu    su     0  1
rbias  bias   0  1

.tran 10n 60u

.control
run
let icv   = v(wa)
let idac  = v(wb)
let isu   = v(su)
let ibias = v(bias)
.endc

.include $ROOT/benches/startup.meas
.end
