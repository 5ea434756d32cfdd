bias start-up from a supply ramp
* ============================================================================
* startup.sp : bias start-up from a 10 us supply ramp
* ============================================================================
.param tramp=10u tstop=60u
.include $ROOT/benches/startup.inc
.include $ROOT/benches/startup.meas
.end
