* cmrr_sig : CMRR from a 0.5 V common-mode step while reading the sensor
* Trim forced at mid-code, no logic. At dV = 0 both Z nodes sit at vdd/2 and
* a loss of Z/X transfer with the CM would not show, so the sensor is read.
.param code=32
vcms   cmstep 0 pwl(0 0 60u 0 61u 0.5)
.include $ROOT/benches/gain.inc
.include $ROOT/benches/cmrr_sig.meas
.end
