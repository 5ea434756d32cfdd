logic from reset to its first frame
* ============================================================================
* cosim_logic_smoke.sp : logic from reset to its first frame
* ============================================================================
* cmp_q stays low, so the search ends at code 0 with span_err; done rises on
* the 46th edge (47.5 us). ph1o rises 40 ns after every 40th falling clk edge
* (10.04, 50.04 ... us), so the first frame starts on the edge at 50.5 us.
* The bit alternates, high in the frame's even cycles: at N = 160 the valid
* result is the sum of 161 - m over even m, 6560.
.param vddd = 1.2

* ---- Bench sources -----------------------------------------------------------
vclk   clk    0  pulse(0 {vddd} 0.5u 1n 1n 499n 1u)
vrst   rst_n  0  pwl(0 0 2.2u 0 2.201u {vddd})
vrec   recal  0  0
vcmp   cmp_q  0  0
vosr1  osr1   0  0
vosr0  osr0   0  0
vph1on ph1o_n 0  pulse({vddd} 0 10.04u 1n 1n 20u 40u)
vbit   bit    0  pulse(0 {vddd} 0.505u 1n 1n 999n 2u)

* ---- Logic through d_cosim ---------------------------------------------------
* din  = [clk rst_n recal cmp_q osr1 osr0 ph1o_n bit], MSB first
* dout, dout_result = [cal strobe th t5-t0 done span_err conv chop valid
*                      range_err], [r21-r0]
alogic_in   [clk rst_n recal cmp_q osr1 osr0 ph1o_n bit]
+           [d_clk d_rst_n d_recal d_cmp_q d_osr1 d_osr0 d_ph1o_n d_bit]  logic_adc
alogic_rtl  [d_clk d_rst_n d_recal d_cmp_q d_osr1 d_osr0 d_ph1o_n d_bit]
+           [d_cal d_strobe d_th d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_done d_span
+            d_conv d_chop d_valid d_range
+            d_r21 d_r20 d_r19 d_r18 d_r17 d_r16 d_r15 d_r14 d_r13 d_r12 d_r11
+            d_r10 d_r9 d_r8 d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0]  logic_rtl
alogic_out  [d_cal d_strobe d_th d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_done d_span
+            d_conv d_chop d_valid d_range
+            d_r21 d_r20 d_r19 d_r18 d_r17 d_r16 d_r15 d_r14 d_r13 d_r12 d_r11
+            d_r10 d_r9 d_r8 d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0]
+           [cal strobe th t5 t4 t3 t2 t1 t0 done span_err
+            conv chop valid range_err
+            r21 r20 r19 r18 r17 r16 r15 r14 r13 r12 r11
+            r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0]  logic_dac

.model logic_adc adc_bridge (in_low     = {vddd/2}  in_high    = {vddd/2}
+                            rise_delay = 10p       fall_delay = 10p)
.model logic_rtl d_cosim    (simulation = "ivlng"
+                            sim_args   = ["$IMAGE"]
+                            delay      = 100p)
.model logic_dac dac_bridge (out_low    = 0         out_high   = {vddd}
+                            out_undef  = {vddd/2}
+                            t_rise     = 200p      t_fall     = 200p)

.csparam vhalf = {vddd/2}

.control
set num_threads=1
save cal strobe th t5 t4 t3 t2 t1 t0 done span_err conv chop valid range_err
+ r21 r20 r19 r18 r17 r16 r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0
tran 10n 213u 0 20n

* ---- Frame start ---------------------------------------------------------------
meas tran t_conv when v(conv)=0.6 rise=1
meas tran t_valid when v(valid)=0.6 rise=1
let t_conv_us = t_conv*1e6
let t_valid_us = t_valid*1e6
echo "t_conv_us = $&t_conv_us"
echo "t_valid_us = $&t_valid_us"

* ---- Output words at each sample ---------------------------------------------
* ngspice prints six digits, so the 37 bits come as four words: a (cal to
* span_err), b (conv to range_err), c (r21-r11) and d (r10-r0), MSB first.
let index = 0
foreach sample 1u 49u 51u 211u 212.7u
  let word = 0
  foreach net cal strobe th t5 t4 t3 t2 t1 t0 done span_err
    let level = -1
    meas tran level find v($net) at=$sample
    if level lt 0
      echo "no level on $net"
      quit 1
    end
    let word = 2*word
    if level gt vhalf
      let word = word + 1
    end
  end
  echo "word_a_$&index = $&word"
  let word = 0
  foreach net conv chop valid range_err
    let level = -1
    meas tran level find v($net) at=$sample
    if level lt 0
      echo "no level on $net"
      quit 1
    end
    let word = 2*word
    if level gt vhalf
      let word = word + 1
    end
  end
  echo "word_b_$&index = $&word"
  let word = 0
  foreach net r21 r20 r19 r18 r17 r16 r15 r14 r13 r12 r11
    let level = -1
    meas tran level find v($net) at=$sample
    if level lt 0
      echo "no level on $net"
      quit 1
    end
    let word = 2*word
    if level gt vhalf
      let word = word + 1
    end
  end
  echo "word_c_$&index = $&word"
  let word = 0
  foreach net r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0
    let level = -1
    meas tran level find v($net) at=$sample
    if level lt 0
      echo "no level on $net"
      quit 1
    end
    let word = 2*word
    if level gt vhalf
      let word = word + 1
    end
  end
  echo "word_d_$&index = $&word"
  let index = index + 1
end
.endc
.end
