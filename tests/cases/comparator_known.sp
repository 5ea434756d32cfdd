comparator measurement known-answer deck
* ============================================================================
* comparator_known.sp : clocked model of known offset through comparator.meas
* ============================================================================
* The model decides v(outp) - v(outn) > 1.3 mV at each strobe edge, cmp_q
* rising 30 ns and falling 45 ns after it, 1 ns output edges.

vdd    vdd    0  3.3
vddd   vddd   0  1.2

.param vd1 = 0
.param vd2 = 0
vsp    outp   0  pwl(0 {1.65+vd1/2} 0.8u {1.65+vd1/2} 0.81u {1.65+vd2/2}
+                    1.8u {1.65+vd2/2} 1.81u {1.65+vd1/2})
vsn    outn   0  pwl(0 {1.65-vd1/2} 0.8u {1.65-vd1/2} 0.81u {1.65-vd2/2}
+                    1.8u {1.65-vd2/2} 1.81u {1.65-vd1/2})
vstb   strobe_h 0 pulse(0 3.3 0.2u 2n 2n 0.5u 1u)

* ---- clocked model -------------------------------------------------------------
bdec   dec    0  v = (v(outp) - v(outn) > 1.3m) ? 1 : 0
adec   [dec]      [ddec] bridge_dec
aclk   [strobe_h] [dclk] bridge_clk
aff    ddec dclk null null dq dqb flop
aout   [dq]       [cmp_q] bridge_out

.model bridge_dec adc_bridge(in_low=0.5  in_high=0.5  rise_delay=1p fall_delay=1p)
.model bridge_clk adc_bridge(in_low=1.65 in_high=1.65 rise_delay=1p fall_delay=1p)
.model flop       d_dff(clk_delay=1p rise_delay=30n fall_delay=45n ic=0)
.model bridge_out dac_bridge(out_low=0 out_high=1.2 t_rise=1n t_fall=1n)

.include $ROOT/benches/comparator.meas
.end
