* chan_minus : chan with -20 uV at the sensor, a known answer
.param sensor_k=0 sensor_dv=-20u tchop=80u
vcms   cmstep 0 pwl(0 0 170u 0 171u 0.5)
.include $ROOT/benches/whole.inc
.include $ROOT/benches/chan.meas
.end
