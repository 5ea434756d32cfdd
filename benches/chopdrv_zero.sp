chopdrv baseline bench
* ============================================================================
* chopdrv_zero.sp : chopper gate crossings, sensor shorted
* ============================================================================
* Both legs of a set share one gate net, so their spread comes from the
* legs' terminal voltages; with the sensor shorted it is the baseline.
.param sensor_k=0
.include $ROOT/benches/chopdrv.inc
.end
