dsmclk block bench
* ============================================================================
* dsmclk.sp : modulator phases, bit latch and lvldown at the switch gates
* ============================================================================
* clk, conv and chop come from the logic at vddd through a kit buffer and an
* lvlup each. conv and chop move 3 ns after the clock's rising edge (the
* logic's flip-flop). The comparator's inputs come from
* 25 kohm and 2 pF a side and change sign in mid p2, to the decision pattern
* of dsmclk.meas. Timeline in dsmclk.meas, from t0.
.param t0=2u vin=30m
.csparam t0={t0}

* ---- Supplies ----------------------------------------------------------------
* Ramped, so that no operating point is solved: with fixed supplies it failed
* in every stepping method (the latches). The lvldown on ph1o has its own
* source, to read its static current.
vvdd   vdd    0  pwl(0 0 0.4u {vdd})
vvddd  vddd   0  pwl(0 0 0.4u {vddd})
vvddl  vddl   0  pwl(0 0 0.4u {vddd})

* ---- Logic side: clk, conv, chop ---------------------------------------------
vclk   clkd   0  pulse(0 {vddd} 0 1n 1n 499n 1u)
vconv  convd  0  pwl(0 0 {t0+1u+3n} 0 {t0+1u+4n} {vddd} {t0+2u+3n} {vddd} {t0+2u+4n} 0
+                    {t0+7u+3n} 0 {t0+7u+4n} {vddd} {t0+8u+3n} {vddd} {t0+8u+4n} 0)
vchop  chopd  0  pwl(0 0 {t0+3u+3n} 0 {t0+3u+4n} {vddd} {t0+8u+3n} {vddd} {t0+8u+4n} 0)
xbclk  clkl   clkd   vddd   0      sg13g2_buf_1
xbconv convl  convd  vddd   0      sg13g2_buf_1
xbchop chopl  chopd  vddd   0      sg13g2_buf_1
xlclk  clkl   clkh   clkhb  vddd   vdd    0      lvlup
xlconv convl  convh  convhb vddd   vdd    0      lvlup
xlchop chopl  choph  chophb vddd   vdd    0      lvlup

* ---- Comparator on vddc ------------------------------------------------------
vsgn   sgn    0  pwl(0 -1 {t0-250n} -1 {t0-240n} 1 {t0+2u-250n} 1 {t0+2u-240n} -1
+                    {t0+3u-250n} -1 {t0+3u-240n} 1 {t0+4u-250n} 1 {t0+4u-240n} -1
+                    {t0+6u-250n} -1 {t0+6u-240n} 1 {t0+8u-250n} 1 {t0+8u-240n} -1
+                    {t0+9u-250n} -1 {t0+9u-240n} 1)
bsp    sp     0  v = v(vdd)/2 + {vin}*v(sgn)
bsn    sn     0  v = v(vdd)/2 - {vin}*v(sgn)
rsp    sp     v2p    25k
rsn    sn     v2n    25k
cv2p   v2p    0      2p
cv2n   v2n    0      2p
xcmp   v2p    v2n    strobe cmpq   vdd    vdd    0      strongarm

* ---- Block and gate loads ----------------------------------------------------
xdut   clkh convh choph cmpq p1 p1b p2 p2b p1e p1eb p2e p2eb strobe
+      clr clrb ry ryb rn rnb cha chab chb chbb bitb vdd 0 dsmclk
cp1    p1     0  150f
cp1b   p1b    0  150f
cp2    p2     0  150f
cp2b   p2b    0  150f
cp1e   p1e    0  100f
cp1eb  p1eb   0  100f
cp2e   p2e    0  60f
cp2eb  p2eb   0  60f
cry    ry     0  40f
cryb   ryb    0  40f
crn    rn     0  40f
crnb   rnb    0  40f
cclr   clr    0  40f
cclrb  clrb   0  40f
ccha   cha    0  60f
cchab  chab   0  60f
cchb   chb    0  60f
cchbb  chbb   0  60f

* ---- Bit copy to the logic: lvldown into a kit buffer ------------------------
xlbit  bitb   bitl   vddd   0      lvldown
xbbit  bitq   bitl   vddd   0      sg13g2_buf_1

* ---- ph1o-like pulse from 200 ohm into an lvldown and a bridge input ---------
vph    phs    0  pulse(0 {vdd} {t0+0.3u} 2n 2n 1u 2u)
rph    phs    ph     200
xlph   ph     phy    vddl   0      lvldown
cphy   phy    0  5f

.control
save v(vdd) v(vddd) i(vvddl) v(ph) v(phy) v(v2p) v(v2n) v(cmpq) v(bitb) v(bitl)
+    v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(strobe)
+    v(ry) v(ryb) v(rn) v(rnb) v(clr) v(clrb) v(cha) v(chab) v(chb) v(chbb)
let t_stop = t0 + 10e-6
tran 1n $&t_stop

let vdd_v  = v(vdd)
let vddd_v = v(vddd)
let g_p1   = v(p1)
let g_p1b  = v(p1b)
let g_p1e  = v(p1e)
let g_p1eb = v(p1eb)
let g_p2   = v(p2)
let g_p2b  = v(p2b)
let g_p2e  = v(p2e)
let g_p2eb = v(p2eb)
let g_ry   = v(ry)
let g_ryb  = v(ryb)
let g_rn   = v(rn)
let g_rnb  = v(rnb)
let g_clr  = v(clr)
let g_clrb = v(clrb)
let g_cha  = v(cha)
let g_chab = v(chab)
let g_chb  = v(chb)
let g_chbb = v(chbb)
let g_stb  = v(strobe)
let g_bitb = v(bitb)
let g_bitl = v(bitl)
let g_cmpq = v(cmpq)
let v_in   = v(v2p) - v(v2n)
let l_a    = v(ph)
let l_y    = v(phy)
let l_i    = i(vvddl)
.endc

.include $ROOT/benches/dsmclk.meas
.end
