* convert : whole chain from supply ramp, one frame of 160 reading the sensor
* ============================================================================
* convert.sp : calibration, then one conversion of the sensor
* ============================================================================
* ph1o rises at 40.05 us, during calibration, which locks the logic's outer
* phase count; done rises at 57.5 us, and the frame starts on the next rise:
* conv at 80.5 us, valid 160 cycles later.
.param sensor_k=1 sensor_dv=0 tchop=0 osr1=0 osr0=0
.csparam frame_n=160
.csparam tchop_c={tchop}
.csparam t_stop=245u
vcms   cmstep 0 0
.include $ROOT/benches/adc_whole.inc
.include $ROOT/benches/convert.meas
.end
