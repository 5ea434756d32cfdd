cmrr_sig measurement known-answer deck
* ============================================================================
* cmrr_sig_known.sp : known means either side of the CM step through cmrr_sig.meas
* ============================================================================
* Output mean va over window A (20-60 us) and vb over window B (70-110 us),
* 50 uV apart referred through 18.84, after a 0.5 V step at 60-61 us: CMRR
* 80 dB. Both windows carry a 25 kHz ripple of +-5 mV that cancels over one
* outer period; other values lie between and outside the windows.

.param va = 1.2
.param vb = {va + 50u*18.84}
vcms   cmstep 0  pwl(0 0 60u 0 61u 0.5)

vod    nod    0  pwl(0 0.3  19.99u 0.3  20u {va}  60u {va}  60.01u -0.4
+                    69.99u -0.4  70u {vb}  110u {vb})
vrip   nrip   0  pulse(-5m 5m 20u 1n 1n 19.999u 40u)

boutp  outp   0  v = 1.65 + (v(nod) + v(nrip))/2
boutn  outn   0  v = 1.65 - (v(nod) + v(nrip))/2

.include $ROOT/benches/cmrr_sig.meas
.end
