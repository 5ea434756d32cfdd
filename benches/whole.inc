* ============================================================================
* whole.inc : whole circuit from supply ramp with its logic
* ============================================================================
* The deck sets sensor_k, sensor_dv and tchop, and drives node cmstep, before
* including this file.

* ---- Solver -------------------------------------------------------------------
* The default solver. KLU ran chan 7% faster, but chan at tt, mismatch sample
* 1, then stopped at 0.2 ns ("timestep too small", trouble with an rppd's
* thermal node), which the default solver runs through
* (notes/bench-cpu-budget.md).

* ---- Supplies, ramped 0-10 us ------------------------------------------------
vvdd   vdd  0 pwl(0 0 10u {vdd})
vvddd  vddd 0 pwl(0 0 10u {vddd})

* ---- Clock and reset -----------------------------------------------------------
vclk   clk   0 pulse(0 {vddd} 0.5u 1n 1n 0.499u 1u)
vrst   rst_n 0 pwl(0 0 12u 0 12.001u {vddd})

* ---- Sensor, phases, logic -----------------------------------------------------
.include $ROOT/benches/sensor.inc
.include $ROOT/benches/phases.inc
.include $ROOT/benches/cal_cosim.inc

* ---- Channel and loads -----------------------------------------------------------
.include $ROOT/ip/tsia.sp
xtsia  inp inn outp outn ph1i ph2i ph1o ph2o cal strobe th t5 t4 t3 t2 t1 t0
+      cmp_q vdd vddd 0 tsia
cloadp outp 0 2p
cloadn outn 0 2p
