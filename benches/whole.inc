* ============================================================================
* whole.inc : whole circuit from supply ramp with its logic
* ============================================================================
* The deck sets sensor_k, sensor_dv and tchop, and drives node cmstep, before
* including this file.

* ---- Solver -------------------------------------------------------------------
* KLU. With the analog clock and trtol 1 it stopped chan at tt, mismatch
* sample 1, at 0.2 ns; with the digital clock below and xtrtol 4 all 18 chan
* runs and func at the three corners ran through, chan about 8% faster than
* on the default solver (notes/bench-cpu-budget.md).
.options klu

* ---- Supplies, ramped 0-10 us ------------------------------------------------
vvdd   vdd  0 pwl(0 0 10u {vdd})
vvddd  vddd 0 pwl(0 0 10u {vddd})

* ---- Clock and reset -----------------------------------------------------------
* The channel takes no clock: only the logic does, so the clock is a digital
* oscillator on the logic's input node. Its edges fall where the former 1 ns
* analog ramps from 0.5 us crossed vddd/2 and passed the bridge (0.5005 us
* + k 0.5 us; init_phase -0.18 deg of 1 us), without the analog breakpoints
* that took 18% of chan's time to 100 us at tt (notes/bench-cpu-budget.md).
vclkc  clkc  0 0
aclk   clkc  cosim_clk  cosim_clock
.model cosim_clock d_osc (cntl_array = [-1 1]  freq_array = [1e6 1e6]
+                         duty_cycle = 0.5     init_phase = -0.18)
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
