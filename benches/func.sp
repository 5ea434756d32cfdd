* func : whole circuit from reset, calibrating and reading the sensor
.param sensor_k=1 sensor_dv=0 tchop=0
vcms   cmstep 0 0
.include $ROOT/benches/whole.inc
.include $ROOT/benches/func.meas
.end
