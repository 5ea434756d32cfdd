* ============================================================================
* logic_cosim.inc : calibration and converter logic through d_cosim
* ============================================================================
* Nets: clk, rst_n, recal, cmp_q, osr1, osr0, ph1o_n and bit in; cal,
* strobe, th, t5-t0, done, conv and chop out at vddd through kit buffers.
* valid, range_err and result r21-r0 are bridged to plain nodes at vddd for
* the measurement alone; span_err stays digital.

* ---- Inputs --------------------------------------------------------------------
* recal stays low unless the deck drives it; the deck sets osr1 and osr0.
rlogic_recal  recal  0  1meg
alogic_in   [clk rst_n recal cmp_q osr1 osr0 ph1o_n bit]
+           [lg_clk lg_rst_n lg_recal lg_cmp_q lg_osr1 lg_osr0 lg_ph1o_n lg_bit]  logic_adc

* ---- Logic -----------------------------------------------------------------------
alogic_rtl  [lg_clk lg_rst_n lg_recal lg_cmp_q lg_osr1 lg_osr0 lg_ph1o_n lg_bit]
+           [lg_cal lg_strobe lg_th lg_t5 lg_t4 lg_t3 lg_t2 lg_t1 lg_t0 lg_done lg_span
+            lg_conv lg_chop lg_valid lg_range
+            lg_r21 lg_r20 lg_r19 lg_r18 lg_r17 lg_r16 lg_r15 lg_r14 lg_r13 lg_r12 lg_r11
+            lg_r10 lg_r9 lg_r8 lg_r7 lg_r6 lg_r5 lg_r4 lg_r3 lg_r2 lg_r1 lg_r0]  logic_rtl

* ---- Outputs to the circuit ----------------------------------------------------------
alogic_out  [lg_cal lg_strobe lg_th lg_t5 lg_t4 lg_t3 lg_t2 lg_t1 lg_t0 lg_done
+            lg_conv lg_chop]
+           [lg_a_cal lg_a_strobe lg_a_th lg_a_t5 lg_a_t4 lg_a_t3 lg_a_t2 lg_a_t1
+            lg_a_t0 lg_a_done lg_a_conv lg_a_chop]  logic_dac

* The bridges drive a fixed {vddd}; the buffers make every output follow the
* vddd rail during the supply ramp.
xlogic_cal     cal     lg_a_cal     vddd  0  sg13g2_buf_1
xlogic_strobe  strobe  lg_a_strobe  vddd  0  sg13g2_buf_1
xlogic_th      th      lg_a_th      vddd  0  sg13g2_buf_1
xlogic_t5      t5      lg_a_t5      vddd  0  sg13g2_buf_1
xlogic_t4      t4      lg_a_t4      vddd  0  sg13g2_buf_1
xlogic_t3      t3      lg_a_t3      vddd  0  sg13g2_buf_1
xlogic_t2      t2      lg_a_t2      vddd  0  sg13g2_buf_1
xlogic_t1      t1      lg_a_t1      vddd  0  sg13g2_buf_1
xlogic_t0      t0      lg_a_t0      vddd  0  sg13g2_buf_1
xlogic_done    done    lg_a_done    vddd  0  sg13g2_buf_1
xlogic_conv    conv    lg_a_conv    vddd  0  sg13g2_buf_1
xlogic_chop    chop    lg_a_chop    vddd  0  sg13g2_buf_1

* ---- Result, for the measurement ---------------------------------------------------
alogic_obs  [lg_valid lg_range
+            lg_r21 lg_r20 lg_r19 lg_r18 lg_r17 lg_r16 lg_r15 lg_r14 lg_r13 lg_r12 lg_r11
+            lg_r10 lg_r9 lg_r8 lg_r7 lg_r6 lg_r5 lg_r4 lg_r3 lg_r2 lg_r1 lg_r0]
+           [valid range_err
+            r21 r20 r19 r18 r17 r16 r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0]
+           logic_dac

* ---- Models ------------------------------------------------------------------------
* One threshold at vddd/2, as in cal_cosim.inc.
.model logic_adc adc_bridge (in_low     = {vddd/2}  in_high    = {vddd/2}
+                            rise_delay = 10p       fall_delay = 10p)
.model logic_rtl d_cosim    (simulation = "ivlng"
+                            sim_args   = ["$ROOT/build/tsia_logic.vvp"]
+                            delay      = 100p)
.model logic_dac dac_bridge (out_low    = 0         out_high   = {vddd}
+                            out_undef  = {vddd/2}
+                            t_rise     = 200p      t_fall     = 200p)
