* ============================================================================
* cal_cosim.inc : calibration logic co-simulated through d_cosim
* ============================================================================
* Nets: rst_n, recal and cmp_q in; cal, strobe, th, t5-t0 and done out,
* each at vddd through a kit buffer. The clock enters as the digital node
* cosim_clk, which the deck drives: whole.inc from a digital oscillator, the
* test decks through a bridge of their own. span_err stays on the digital node
* cosim_span: a buffer here would take mismatch draws ahead of the channel's
* and move every sample of the whole-circuit benches.

* ---- Inputs ------------------------------------------------------------------
* recal stays low unless the deck drives it.
rcosim_recal  recal  0  1meg
acosim_in   [rst_n recal cmp_q]
+           [cosim_rst_n cosim_recal cosim_cmp_q]                   cosim_adc

* ---- Logic -------------------------------------------------------------------
acosim_rtl  [cosim_clk cosim_rst_n cosim_recal cosim_cmp_q]
+           [cosim_cal cosim_strobe cosim_th cosim_t5 cosim_t4 cosim_t3
+            cosim_t2 cosim_t1 cosim_t0 cosim_done cosim_span]       cosim_rtl

* ---- Outputs -----------------------------------------------------------------
acosim_out  [cosim_cal cosim_strobe cosim_th cosim_t5 cosim_t4 cosim_t3
+            cosim_t2 cosim_t1 cosim_t0 cosim_done]
+           [cosim_a_cal cosim_a_strobe cosim_a_th cosim_a_t5 cosim_a_t4
+            cosim_a_t3 cosim_a_t2 cosim_a_t1 cosim_a_t0 cosim_a_done]  cosim_dac

* The bridges drive a fixed {vddd}; the buffers make every output follow the
* vddd rail during the supply ramp.
xcosim_cal     cal     cosim_a_cal     vddd  0  sg13g2_buf_1
xcosim_strobe  strobe  cosim_a_strobe  vddd  0  sg13g2_buf_1
xcosim_th      th      cosim_a_th      vddd  0  sg13g2_buf_1
xcosim_t5      t5      cosim_a_t5      vddd  0  sg13g2_buf_1
xcosim_t4      t4      cosim_a_t4      vddd  0  sg13g2_buf_1
xcosim_t3      t3      cosim_a_t3      vddd  0  sg13g2_buf_1
xcosim_t2      t2      cosim_a_t2      vddd  0  sg13g2_buf_1
xcosim_t1      t1      cosim_a_t1      vddd  0  sg13g2_buf_1
xcosim_t0      t0      cosim_a_t0      vddd  0  sg13g2_buf_1
xcosim_done    done    cosim_a_done    vddd  0  sg13g2_buf_1

* ---- Models ------------------------------------------------------------------
* One threshold at vddd/2. A window between in_low and in_high hands Icarus a
* 0-x-1 clock, which it counts as two rising edges whenever a time point
* falls inside the window.
.model cosim_adc adc_bridge (in_low     = {vddd/2}  in_high    = {vddd/2}
+                            rise_delay = 10p       fall_delay = 10p)
.model cosim_rtl d_cosim    (simulation = "ivlng"
+                            sim_args   = ["$ROOT/build/tsia_cal.vvp"]
+                            delay      = 100p)
* 1 ns ramps into the buffers: with the clock on a digital node no analog
* breakpoint comes before an output edge, and with 200 ps ramps chan and
* func at fast stopped at the first strobe (44.5 us, "timestep too small",
* notes/bench-cpu-budget.md).
.model cosim_dac dac_bridge (out_low    = 0         out_high   = {vddd}
+                            out_undef  = {vddd/2}
+                            t_rise     = 1n        t_fall     = 1n)
