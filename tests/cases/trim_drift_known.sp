trim_drift measurement known-answer deck
* ============================================================================
* trim_drift_known.sp : a behavioural held channel through trim_drift.meas
* ============================================================================
* The held output is 18.84 (vos - corr), with vos = vos0 + drift (T + 40 C)
* and corr = lsb (code - 31.5 - th/2), so the search with th on ends on the
* largest code below vos0/lsb + 32. With vos0 3.3 mV and lsb 0.5 mV: code 38,
* 0.05 mV at -40 C and 0.215 mV at 125 C (drift 1 uV/K).

.param vos0=3.3m lsb=0.5m drift=1u
.csparam trd_vddd = 1.2

vth    th     0 1.2
vt5    t5     0 0
vt4    t4     0 0
vt3    t3     0 0
vt2    t2     0 0
vt1    t1     0 0
vt0    t0     0 0

bcode  code   0 v = 32*(v(t5) > 0.6) + 16*(v(t4) > 0.6) + 8*(v(t3) > 0.6)
+                 + 4*(v(t2) > 0.6) + 2*(v(t1) > 0.6) + (v(t0) > 0.6)
bvod   vod    0 v = 18.84*(vos0 + drift*(temper + 40)
+                 - lsb*(v(code) - 31.5 - 0.5*(v(th) > 0.6)))
boutp  outp   0 v = 1.65 + v(vod)/2
boutn  outn   0 v = 1.65 - v(vod)/2
rcode  code   0 1meg
rvod   vod    0 1meg
routp  outp   0 1meg
routn  outn   0 1meg

.include $ROOT/benches/trim_drift.meas
.end
