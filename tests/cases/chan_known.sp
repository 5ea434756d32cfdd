chan measurement known-answer deck
* ============================================================================
* chan_known.sp : known offsets, done edge and CM step through chan.meas
* ============================================================================
* Output means, referred through 18.84: pre-trim window (36-44 us) -10 mV,
* held window (60-78 us) +0.5 mV, window A (90-170 us) -10 uV; window B
* (180-260 us) sits 50 uV (input-referred) from A after the 0.5 V step, so
* CMRR is 80 dB. A and B carry a 25 kHz ripple of +-5 mV that cancels over
* two outer periods; other values sit between the windows. done crosses
* vddd/2 at 56 us (44 us after the reset).

.param va = -188.4u
.param vb = {va + 50u*18.84}
vvddd  vddd   0  pwl(0 0 10u 1.2)
vdone  done   0  pwl(0 0 54u 0 58u 1.2)
vcms   cmstep 0  pwl(0 0 170u 0 171u 0.5)

vod    nod    0  pwl(0 0.5  35.99u 0.5  36u -0.1884  44u -0.1884  44.01u 0.3
+                    59.99u 0.3  60u 9.42m  78u 9.42m  78.01u -0.05
+                    89.99u -0.05  90u {va}  170u {va}  170.01u 0.02
+                    179.99u 0.02  180u {vb}  260u {vb})
vrip   nrip   0  pulse(-5m 5m 90u 1n 1n 19.999u 40u)

boutp  outp   0  v = 1.65 + (v(nod) + (time > 89u ? v(nrip) : 0))/2
boutn  outn   0  v = 1.65 - (v(nod) + (time > 89u ? v(nrip) : 0))/2

.include $ROOT/benches/chan.meas
.end
