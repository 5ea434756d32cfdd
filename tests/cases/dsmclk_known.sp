dsmclk measurement known-answer deck
* ============================================================================
* dsmclk_known.sp : ideal gate waveforms through dsmclk.meas
* ============================================================================
* Every gate ramps in 1 ns, so a rising ramp leaves off 0.1 ns and a falling
* ramp leaves on 0.1 ns and reaches off 0.9 ns after it starts. Ramp starts
* in ns after the clock edge:
*
*   edge      falling                    rising
*   clk rise  p2e 3, p2 8, ry or rn 2.5  p1e 20, p1 24
*   clk fall  p1e 2, p1 6                ry or rn 15, p2e 14, p2 18
*
* Gaps are 20.1 - 8.9 = 11.2 (rise) and 14.1 - 6.9 = 7.2 (fall), leads
* 6.1 - 2.9 = 3.2 (p1) and 8.1 - 3.9 = 4.2 (p2), reference gaps
* 15.1 - 2.9 = 12.2 and 20.1 - 3.4 = 16.7. cha falls 5 ns and chb rises 9 ns
* after t0 + 3 us, chb falls 5 ns and cha rises 11 ns after t0 + 8 us (chop
* gaps 3.2 and 5.2). The lvldown output falls 1.5 ns and rises 3.5 ns after
* its input, and its vddd source carries 4 nA with the input high and 9 nA
* with it low.

.param vd=3.3 vdl=1.2 tr=1n t0=2u
.csparam t0={t0}
.param r_p1=24n f_p1=6n r_p1e=20n f_p1e=2n r_p2=18n f_p2=8n r_p2e=14n f_p2e=3n
.param r_ref=15n f_ref=2.5n
.param s_p1b=0 s_p1eb=0 s_p2b=0 s_p2eb=0

* ---- Supplies ----------------------------------------------------------------
vvdd   vdd    0  {vd}
vvddd  vddd   0  {vdl}
vvddl  vddl   0  {vdl}
il     vddl   0  pwl(0 0 {t0+0.5u} 0 {t0+0.501u} 4n {t0+1.5u} 4n {t0+1.501u} 9n)

* ---- Phases ------------------------------------------------------------------
vp1    p1     0  pulse(0 {vd} {t0+r_p1} {tr} {tr} {0.5u+f_p1-r_p1-tr} 1u)
vp1b   p1b    0  pulse({vd} 0 {t0+r_p1+s_p1b} {tr} {tr} {0.5u+f_p1-r_p1-tr} 1u)
vp1e   p1e    0  pulse(0 {vd} {t0+r_p1e} {tr} {tr} {0.5u+f_p1e-r_p1e-tr} 1u)
vp1eb  p1eb   0  pulse({vd} 0 {t0+r_p1e+s_p1eb} {tr} {tr} {0.5u+f_p1e-r_p1e-tr} 1u)
vp2    p2     0  pulse({vd} 0 {t0+f_p2} {tr} {tr} {0.5u+r_p2-f_p2-tr} 1u)
vp2b   p2b    0  pulse(0 {vd} {t0+f_p2+s_p2b} {tr} {tr} {0.5u+r_p2-f_p2-tr} 1u)
vp2e   p2e    0  pulse({vd} 0 {t0+f_p2e} {tr} {tr} {0.5u+r_p2e-f_p2e-tr} 1u)
vp2eb  p2eb   0  pulse(0 {vd} {t0+f_p2e+s_p2eb} {tr} {tr} {0.5u+r_p2e-f_p2e-tr} 1u)
vstb   strobe 0  pulse(0 {vd} {t0+r_p1e} {tr} {tr} {0.5u+f_p1e-r_p1e-tr} 1u)

* ---- Bit, decisions, conv ----------------------------------------------------
* decisions 1 1 0 1 0 0 1 1 0 1 from 30 ns into each cycle, the bit (cleared in
* cycles 1 and 7) from 50 ns
vq     cmpq   0  pwl(0 0 {t0+0u+30n} 0 {t0+0u+30n+tr} {vd} {t0+2u+30n} {vd} {t0+2u+30n+tr} 0
+                    {t0+3u+30n} 0 {t0+3u+30n+tr} {vd} {t0+4u+30n} {vd} {t0+4u+30n+tr} 0
+                    {t0+6u+30n} 0 {t0+6u+30n+tr} {vd} {t0+8u+30n} {vd} {t0+8u+30n+tr} 0
+                    {t0+9u+30n} 0 {t0+9u+30n+tr} {vd})
vbit   bitv   0  pwl(0 0 {t0+0u+50n} 0 {t0+0u+50n+tr} 1 {t0+1u+50n} 1 {t0+1u+50n+tr} 0
+                    {t0+3u+50n} 0 {t0+3u+50n+tr} 1 {t0+4u+50n} 1 {t0+4u+50n+tr} 0
+                    {t0+6u+50n} 0 {t0+6u+50n+tr} 1 {t0+7u+50n} 1 {t0+7u+50n+tr} 0
+                    {t0+9u+50n} 0 {t0+9u+50n+tr} 1)
bbitb  bitb   0  v = {vd}*(1 - v(bitv))
bbitl  bitl   0  v = {vdl}*v(bitv)
vconv  conv   0  pwl(0 0 {t0+1u+5n} 0 {t0+1u+5n+tr} 1 {t0+2u+5n} 1 {t0+2u+5n+tr} 0
+                    {t0+7u+5n} 0 {t0+7u+5n+tr} 1 {t0+8u+5n} 1 {t0+8u+5n+tr} 0)

* ---- Reference, clear and chopper gates --------------------------------------
vref   rp     0  pulse({vd} 0 {t0+f_ref} {tr} {tr} {0.5u+r_ref-f_ref-tr} 1u)
bry    ry     0  v = v(rp)*v(bitv)
bryb   ryb    0  v = {vd} - v(ry)
brn    rn     0  v = v(rp)*(1 - v(bitv))
brnb   rnb    0  v = {vd} - v(rn)
bclr   clr    0  v = v(p1)*v(conv)
bclrb  clrb   0  v = {vd} - v(clr)
vcha   cha    0  pwl(0 {vd} {t0+3u+5n} {vd} {t0+3u+5n+tr} 0 {t0+8u+11n} 0 {t0+8u+11n+tr} {vd})
vchb   chb    0  pwl(0 0 {t0+3u+9n} 0 {t0+3u+9n+tr} {vd} {t0+8u+5n} {vd} {t0+8u+5n+tr} 0)
bchab  chab   0  v = {vd} - v(cha)
bchbb  chbb   0  v = {vd} - v(chb)

* ---- lvldown -----------------------------------------------------------------
vph    ph     0  pulse(0 {vd} {t0+0.3u} 2n 2n 1u 2u)
vphy   phy    0  pwl(0 {vdl} {t0+0.3u+2n} {vdl} {t0+0.3u+3n} 0 {t0+1.302u+4n} 0
+                    {t0+1.302u+5n} {vdl})

.control
tran 0.1n 12u

let vdd_v  = v(vdd)
let vddd_v = v(vddd)
foreach n p1 p1e p2 p2e ry rn clr cha chb
  let g_$n = v($n)
  let g_{$n}b = v({$n}b)
end
let g_stb  = v(strobe)
let g_cmpq = v(cmpq)
let g_bitb = v(bitb)
let g_bitl = v(bitl)
let l_a    = v(ph)
let l_y    = v(phy)
let l_i    = i(vvddl)
.endc

.include $ROOT/benches/dsmclk.meas
.end
