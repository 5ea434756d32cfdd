* gain_lo : chopped gain with the trim at code 0
.param code=0
vcms   cmstep 0 0
.include $ROOT/benches/gain.inc
.include $ROOT/benches/gain.meas
.end
