* chan : offsets, calibration time and CMRR of the whole circuit
.param sensor_k=0 sensor_dv=0 tchop=62u
vcms   cmstep 0 pwl(0 0 152u 0 153u 0.5)
.include $ROOT/benches/whole.inc
.include $ROOT/benches/chan.meas
.end
