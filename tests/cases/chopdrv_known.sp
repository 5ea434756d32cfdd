chopdrv measurement known-answer deck
* ============================================================================
* chopdrv_known.sp : synthetic switch gates through chopdrv.meas
* ============================================================================
* Every gate ramps 0-3.3 V in 1 ns on the bench's timeline: chopping legs
* turn off from 10 ns before an edge and on from 10 ns after it (each
* chopping edge ph = 42 ns after its whole microsecond); at a cal
* edge the opening sets start 5 ns after it and the closing sets 6 ns.
* Levels 0.6 V + 0.7 V for switches and 0.5 V + 0.8 V for the demodulator,
* both 1.3 V, so a fall crosses 0.606 ns and a rise 0.394 ns into its ramp.
* The lower terminal is a on some legs and b on others. s_<leg> moves every
* edge of one leg; t0 moves the whole timeline.

.param vd=3.3 tr=1n t0=0 ph=42n
.csparam t0={t0}
.param s_o1p=0 s_o1n=0 s_o2p=0 s_o2n=0 s_scp=0 s_scn=0
.param s_i1p=0 s_i1n=0 s_i2p=0 s_i2n=0
.param s_d1p=0 s_d1n=0 s_d2p=0 s_d2n=0

* ---- Supply, terminals, levels -------------------------------------------------
vvdd   vdd    0 {vd}
vt60   t60    0 0.6
vt70   t70    0 0.7
vt50   t50    0 0.5
vt65   t65    0 0.65
vlsw   lvsw   0 0.7
vldm   lvdm   0 0.8

* ---- Gates ---------------------------------------------------------------------
vo1p   g_o1p 0 pwl(0 0 {t0+2u+6n+s_o1p} 0 {t0+2u+6n+tr+s_o1p} {vd}
+              {t0+21u+ph-10n+s_o1p} {vd} {t0+21u+ph-10n+tr+s_o1p} 0 {t0+41u+ph+10n+s_o1p} 0
+              {t0+41u+ph+10n+tr+s_o1p} {vd})
vo1n   g_o1n 0 pwl(0 0 {t0+2u+6n+s_o1n} 0 {t0+2u+6n+tr+s_o1n} {vd}
+              {t0+21u+ph-10n+s_o1n} {vd} {t0+21u+ph-10n+tr+s_o1n} 0 {t0+41u+ph+10n+s_o1n} 0
+              {t0+41u+ph+10n+tr+s_o1n} {vd})
vo2p   g_o2p 0 pwl(0 0 {t0+21u+ph+10n+s_o2p} 0 {t0+21u+ph+10n+tr+s_o2p} {vd}
+              {t0+28u+5n+s_o2p} {vd} {t0+28u+5n+tr+s_o2p} 0 {t0+30u+6n+s_o2p} 0
+              {t0+30u+6n+tr+s_o2p} {vd} {t0+41u+ph-10n+s_o2p} {vd} {t0+41u+ph-10n+tr+s_o2p} 0)
vo2n   g_o2n 0 pwl(0 0 {t0+21u+ph+10n+s_o2n} 0 {t0+21u+ph+10n+tr+s_o2n} {vd}
+              {t0+28u+5n+s_o2n} {vd} {t0+28u+5n+tr+s_o2n} 0 {t0+30u+6n+s_o2n} 0
+              {t0+30u+6n+tr+s_o2n} {vd} {t0+41u+ph-10n+s_o2n} {vd} {t0+41u+ph-10n+tr+s_o2n} 0)
vscp   g_scp 0 pwl(0 {vd} {t0+2u+5n+s_scp} {vd} {t0+2u+5n+tr+s_scp} 0
+              {t0+28u+6n+s_scp} 0 {t0+28u+6n+tr+s_scp} {vd} {t0+30u+5n+s_scp} {vd}
+              {t0+30u+5n+tr+s_scp} 0)
vscn   g_scn 0 pwl(0 {vd} {t0+2u+5n+s_scn} {vd} {t0+2u+5n+tr+s_scn} 0
+              {t0+28u+6n+s_scn} 0 {t0+28u+6n+tr+s_scn} {vd} {t0+30u+5n+s_scn} {vd}
+              {t0+30u+5n+tr+s_scn} 0)
vi1p   g_i1p 0 pwl(0 {vd} {t0+6u+ph-10n+s_i1p} {vd} {t0+6u+ph-10n+tr+s_i1p} 0
+              {t0+11u+ph+10n+s_i1p} 0 {t0+11u+ph+10n+tr+s_i1p} {vd} {t0+16u+ph-10n+s_i1p} {vd}
+              {t0+16u+ph-10n+tr+s_i1p} 0 {t0+21u+ph+10n+s_i1p} 0 {t0+21u+ph+10n+tr+s_i1p} {vd}
+              {t0+26u+ph-10n+s_i1p} {vd} {t0+26u+ph-10n+tr+s_i1p} 0 {t0+28u+6n+s_i1p} 0
+              {t0+28u+6n+tr+s_i1p} {vd} {t0+30u+5n+s_i1p} {vd} {t0+30u+5n+tr+s_i1p} 0
+              {t0+31u+ph+10n+s_i1p} 0 {t0+31u+ph+10n+tr+s_i1p} {vd} {t0+36u+ph-10n+s_i1p} {vd}
+              {t0+36u+ph-10n+tr+s_i1p} 0 {t0+41u+ph+10n+s_i1p} 0 {t0+41u+ph+10n+tr+s_i1p} {vd})
vi1n   g_i1n 0 pwl(0 {vd} {t0+6u+ph-10n+s_i1n} {vd} {t0+6u+ph-10n+tr+s_i1n} 0
+              {t0+11u+ph+10n+s_i1n} 0 {t0+11u+ph+10n+tr+s_i1n} {vd} {t0+16u+ph-10n+s_i1n} {vd}
+              {t0+16u+ph-10n+tr+s_i1n} 0 {t0+21u+ph+10n+s_i1n} 0 {t0+21u+ph+10n+tr+s_i1n} {vd}
+              {t0+26u+ph-10n+s_i1n} {vd} {t0+26u+ph-10n+tr+s_i1n} 0 {t0+28u+6n+s_i1n} 0
+              {t0+28u+6n+tr+s_i1n} {vd} {t0+30u+5n+s_i1n} {vd} {t0+30u+5n+tr+s_i1n} 0
+              {t0+31u+ph+10n+s_i1n} 0 {t0+31u+ph+10n+tr+s_i1n} {vd} {t0+36u+ph-10n+s_i1n} {vd}
+              {t0+36u+ph-10n+tr+s_i1n} 0 {t0+41u+ph+10n+s_i1n} 0 {t0+41u+ph+10n+tr+s_i1n} {vd})
vi2p   g_i2p 0 pwl(0 0 {t0+6u+ph+10n+s_i2p} 0 {t0+6u+ph+10n+tr+s_i2p} {vd}
+              {t0+11u+ph-10n+s_i2p} {vd} {t0+11u+ph-10n+tr+s_i2p} 0 {t0+16u+ph+10n+s_i2p} 0
+              {t0+16u+ph+10n+tr+s_i2p} {vd} {t0+21u+ph-10n+s_i2p} {vd} {t0+21u+ph-10n+tr+s_i2p} 0
+              {t0+26u+ph+10n+s_i2p} 0 {t0+26u+ph+10n+tr+s_i2p} {vd} {t0+28u+5n+s_i2p} {vd}
+              {t0+28u+5n+tr+s_i2p} 0 {t0+30u+6n+s_i2p} 0 {t0+30u+6n+tr+s_i2p} {vd}
+              {t0+31u+ph-10n+s_i2p} {vd} {t0+31u+ph-10n+tr+s_i2p} 0 {t0+36u+ph+10n+s_i2p} 0
+              {t0+36u+ph+10n+tr+s_i2p} {vd} {t0+41u+ph-10n+s_i2p} {vd} {t0+41u+ph-10n+tr+s_i2p} 0)
vi2n   g_i2n 0 pwl(0 0 {t0+6u+ph+10n+s_i2n} 0 {t0+6u+ph+10n+tr+s_i2n} {vd}
+              {t0+11u+ph-10n+s_i2n} {vd} {t0+11u+ph-10n+tr+s_i2n} 0 {t0+16u+ph+10n+s_i2n} 0
+              {t0+16u+ph+10n+tr+s_i2n} {vd} {t0+21u+ph-10n+s_i2n} {vd} {t0+21u+ph-10n+tr+s_i2n} 0
+              {t0+26u+ph+10n+s_i2n} 0 {t0+26u+ph+10n+tr+s_i2n} {vd} {t0+28u+5n+s_i2n} {vd}
+              {t0+28u+5n+tr+s_i2n} 0 {t0+30u+6n+s_i2n} 0 {t0+30u+6n+tr+s_i2n} {vd}
+              {t0+31u+ph-10n+s_i2n} {vd} {t0+31u+ph-10n+tr+s_i2n} 0 {t0+36u+ph+10n+s_i2n} 0
+              {t0+36u+ph+10n+tr+s_i2n} {vd} {t0+41u+ph-10n+s_i2n} {vd} {t0+41u+ph-10n+tr+s_i2n} 0)
vd1p   g_d1p 0 pwl(0 {vd} {t0+21u+ph-10n+s_d1p} {vd} {t0+21u+ph-10n+tr+s_d1p} 0
+              {t0+28u+6n+s_d1p} 0 {t0+28u+6n+tr+s_d1p} {vd} {t0+30u+5n+s_d1p} {vd}
+              {t0+30u+5n+tr+s_d1p} 0 {t0+41u+ph+10n+s_d1p} 0 {t0+41u+ph+10n+tr+s_d1p} {vd})
vd1n   g_d1n 0 pwl(0 {vd} {t0+21u+ph-10n+s_d1n} {vd} {t0+21u+ph-10n+tr+s_d1n} 0
+              {t0+28u+6n+s_d1n} 0 {t0+28u+6n+tr+s_d1n} {vd} {t0+30u+5n+s_d1n} {vd}
+              {t0+30u+5n+tr+s_d1n} 0 {t0+41u+ph+10n+s_d1n} 0 {t0+41u+ph+10n+tr+s_d1n} {vd})
vd2p   g_d2p 0 pwl(0 0 {t0+21u+ph+10n+s_d2p} 0 {t0+21u+ph+10n+tr+s_d2p} {vd}
+              {t0+28u+5n+s_d2p} {vd} {t0+28u+5n+tr+s_d2p} 0 {t0+30u+6n+s_d2p} 0
+              {t0+30u+6n+tr+s_d2p} {vd} {t0+41u+ph-10n+s_d2p} {vd} {t0+41u+ph-10n+tr+s_d2p} 0)
vd2n   g_d2n 0 pwl(0 0 {t0+21u+ph+10n+s_d2n} 0 {t0+21u+ph+10n+tr+s_d2n} {vd}
+              {t0+28u+5n+s_d2n} {vd} {t0+28u+5n+tr+s_d2n} 0 {t0+30u+6n+s_d2n} 0
+              {t0+30u+6n+tr+s_d2n} {vd} {t0+41u+ph-10n+s_d2n} {vd} {t0+41u+ph-10n+tr+s_d2n} 0)

* ---- Complements -----------------------------------------------------------------
bc_o1  c_o1   0 v = {vd} - v(g_o1p)
bc_o2  c_o2   0 v = {vd} - v(g_o2p)
bc_sc  c_sc   0 v = {vd} - v(g_scp)
bc_i1  c_i1   0 v = {vd} - v(g_i1p)
bc_i2  c_i2   0 v = {vd} - v(g_i2p)
bc_d1  c_d1   0 v = {vd} - v(g_d1p)
bc_d2  c_d2   0 v = {vd} - v(g_d2p)

.control
let t_stop = t0 + 42e-6
tran 1n $&t_stop
let vdd_v = v(vdd)
let lv_sw = v(lvsw)
let lv_dm = v(lvdm)
foreach leg o1p o2p scp i1p i2p
  let g_$leg = v(g_$leg)
  let a_$leg = v(t60)
  let b_$leg = v(t70)
end
foreach leg o1n o2n scn i1n i2n
  let g_$leg = v(g_$leg)
  let a_$leg = v(t70)
  let b_$leg = v(t60)
end
foreach leg d1p d2p
  let g_$leg = v(g_$leg)
  let a_$leg = v(t50)
  let b_$leg = v(t65)
end
foreach leg d1n d2n
  let g_$leg = v(g_$leg)
  let a_$leg = v(t65)
  let b_$leg = v(t50)
end
foreach net o1 o2 sc i1 i2 d1 d2
  let c_$net = v(c_$net)
end
.endc

.include $ROOT/benches/chopdrv.meas
.end
