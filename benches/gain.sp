* gain : chopped gain at mid-code, reading the sensor
.param code=32
vcms   cmstep 0 0
.include $ROOT/benches/gain.inc
.include $ROOT/benches/gain.meas
.end
