bit order of the logic's co-simulation vectors
* ============================================================================
* cosim_logic_pass.sp : bit order of the logic's co-simulation vectors
* ============================================================================
.param vddd = 1.2

* ---- None high, then one input at a time, 2 us each --------------------------
vclk   clk    0  pwl(0 0 2u 0 2.001u {vddd} 4u {vddd} 4.001u 0)
vrst   rst_n  0  pwl(0 0 4u 0 4.001u {vddd} 6u {vddd} 6.001u 0)
vrec   recal  0  pwl(0 0 6u 0 6.001u {vddd} 8u {vddd} 8.001u 0)
vcmp   cmp_q  0  pwl(0 0 8u 0 8.001u {vddd} 10u {vddd} 10.001u 0)
vosr1  osr1   0  pwl(0 0 10u 0 10.001u {vddd} 12u {vddd} 12.001u 0)
vosr0  osr0   0  pwl(0 0 12u 0 12.001u {vddd} 14u {vddd} 14.001u 0)
vph1on ph1o_n 0  pwl(0 0 14u 0 14.001u {vddd} 16u {vddd} 16.001u 0)
vbit   bit    0  pwl(0 0 16u 0 16.001u {vddd} 18u {vddd} 18.001u 0)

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
tran 10n 18u 0 20n

* ---- Output words at each sample ---------------------------------------------
* ngspice prints six digits, so the 37 bits come as four words: a (cal to
* span_err), b (conv to range_err), c (r21-r11) and d (r10-r0), MSB first.
let index = 0
foreach sample 1u 3u 5u 7u 9u 11u 13u 15u 17u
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
