* convert : whole chain from supply ramp, one frame of 160 reading the sensor
* ============================================================================
* convert.sp : calibration, then one conversion of the sensor
* ============================================================================
* Done rises at 57.5 us. With chopping from 18 us, ph1o rises at 58.05 us;
* the logic starts the frame on the next rise, and conv rises at 98.5 us.
.param sensor_k=1 sensor_dv=0 tchop=18u osr1=0 osr0=0
.csparam frame_n=160
.csparam tchop_c={tchop}
vcms   cmstep 0 0
.include $ROOT/benches/adc_whole.inc
.include $ROOT/benches/convert.meas
.end
