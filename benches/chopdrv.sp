chopdrv block bench
* ============================================================================
* chopdrv.sp : chopper gate crossings, reading the sensor
* ============================================================================
.param sensor_k=1
.include $ROOT/benches/chopdrv.inc
.end
