* gain_lo : chopped gain with the trim at code 0
.param code=0
.include $ROOT/benches/gain.inc
.end
