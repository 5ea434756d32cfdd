* chan : offsets, calibration time and CMRR of the whole circuit
.param sensor_k=0 sensor_dv=0 tchop=80u
vcms   cmstep 0 pwl(0 0 170u 0 171u 0.5)
.include $ROOT/benches/whole.inc
.include $ROOT/benches/chan.meas
.end
