* gain : chopped gain at mid-code, reading the sensor
.param code=32
.include $ROOT/benches/gain.inc
.end
