* chan_plus : chan with +20 uV at the sensor, a known answer
.param sensor_k=0 sensor_dv=20u tchop=62u
vcms   cmstep 0 pwl(0 0 152u 0 153u 0.5)
.include $ROOT/benches/whole.inc
.include $ROOT/benches/chan.meas
.end
