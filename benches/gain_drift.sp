* gain_drift : chopped gain at mid-code at -40 and 125 C in one run
.param code=32
vcms   cmstep 0 0
.include $ROOT/benches/gain.inc
.include $ROOT/benches/gain_drift.meas
.end
