* ============================================================================
* adc_whole.inc : channel and converter from supply ramp with the logic
* ============================================================================
* The deck sets sensor_k, sensor_dv, tchop, osr1 and osr0, and drives node
* cmstep, before including this file.

* ---- Solver -------------------------------------------------------------------
.options klu

* ---- Supplies, ramped 0-10 us ------------------------------------------------
vvdd   vdd  0 pwl(0 0 10u {vdd})
vvddc  vddc 0 pwl(0 0 10u {vdd})
vvddd  vddd 0 pwl(0 0 10u {vddd})

* ---- Reference, 1.2 V through 1 kohm and 100 pF ---------------------------------
vvbg   vbg_s 0 pwl(0 0 10u 1.2)
rvbg   vbg_s vbg 1k
cvbg   vbg   0   100p

* ---- Clock, reset, conversion length ---------------------------------------------
vclk   clk   0 pulse(0 {vddd} 0.5u 1n 1n 0.499u 1u)
vrst   rst_n 0 pwl(0 0 12u 0 12.001u {vddd})
vosr1  osr1  0 {osr1*vddd}
vosr0  osr0  0 {osr0*vddd}

* ---- Sensor, phases, logic -----------------------------------------------------
.include $ROOT/benches/sensor.inc
.include $ROOT/benches/phases.inc
.include $ROOT/benches/logic_cosim.inc

* ---- Channel with its converter --------------------------------------------------
.include $ROOT/ip/tsia.sp
.include $ROOT/ip/dsm.sp
.include $ROOT/ip/tsia_adc.sp
xadc   inp inn outp outn ph1i ph2i ph1o ph2o cal strobe th t5 t4 t3 t2 t1 t0
+      cmp_q ph1o_n clk conv chop bit vbg vdd vddc vddd 0 tsia_adc
