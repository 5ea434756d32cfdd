bias start-up from a slow supply ramp
* ============================================================================
* startup_1ms.sp : bias start-up from a 1 ms supply ramp
* ============================================================================
* The capacitive kick scales with the ramp rate; t_start_us counts from the
* ramp start, so it reads at least the ramp time here.
.param tramp=1m tstop=1.1m
.include $ROOT/benches/startup.inc
.include $ROOT/benches/startup.meas
.end
