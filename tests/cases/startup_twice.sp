startup measurement, two excursions
* ============================================================================
* startup_twice.sp : last excursion out of the band decides
* ============================================================================
* icv settles at 10 uA with an excursion to 12 uA ending at 12 us and one to
* 8 uA ending at 20 us; the band is left last at 19.75 us (9.5 uA). idac
* is settled from 3 us.

vcv    cv     0  pwl(0 0 2u 0 4u 10u 10u 10u 11u 12u 12u 10u 18u 10u 19u 8u 20u 10u 60u 10u)
vdac   dac    0  pwl(0 0 2u 0 3u 2.5u 60u 2.5u)
vsu    su     0  0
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
