comparator block bench
* ============================================================================
* comparator.sp : StrongARM offset and decision time
* ============================================================================

* ---- supplies -----------------------------------------------------------------
vdd    vdd    0  {vdd}
vddd   vddd   0  {vddd}

* ---- inputs: channel outputs, 25 kohm and 2 pF each, common mode vdd/2 -------
* vd1 holds to 0.8 us and from 1.8 us, vd2 between (one strobe each).
.param vd1 = 0
.param vd2 = 0
vsp    sp     0  pwl(0 {vdd/2+vd1/2} 0.8u {vdd/2+vd1/2} 0.81u {vdd/2+vd2/2}
+                    1.8u {vdd/2+vd2/2} 1.81u {vdd/2+vd1/2})
vsn    sn     0  pwl(0 {vdd/2-vd1/2} 0.8u {vdd/2-vd1/2} 0.81u {vdd/2-vd2/2}
+                    1.8u {vdd/2-vd2/2} 1.81u {vdd/2-vd1/2})
rsp    sp     outp   25k
rsn    sn     outn   25k
cinp   outp   0      2p
cinn   outn   0      2p

* ---- strobe: 1 MHz at vdd, 200 ohm, 2 ns edges, rising at 0.2, 1.2, 2.2 us ----
vstb   stb    0  pulse(0 {vdd} 0.2u 2n 2n 0.5u 1u)
rstb   stb    strobe_h 200

* ---- comparator, cmp_q into one logic input ------------------------------------
xdut   outp   outn   strobe_h cmp_q vdd vddd 0 strongarm
cq     cmp_q  0      5f

.include $ROOT/benches/comparator.meas
.end
