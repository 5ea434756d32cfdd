* gain_hi : chopped gain with the trim at code 63
.param code=63
.include $ROOT/benches/gain.inc
.end
