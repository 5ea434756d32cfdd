* gain_hi : chopped gain with the trim at code 63
.param code=63
vcms   cmstep 0 0
.include $ROOT/benches/gain.inc
.include $ROOT/benches/gain.meas
.end
