chan measurement known-answer deck
* ============================================================================
* chan_known.sp : known offsets, done edge and CM step through chan.meas
* ============================================================================
* Output means, referred through 18.84: pre-trim window (36-44 us) -10 mV,
* held window (59-61.5 us) +0.5 mV, window A (72-152 us) -10 uV; window B
* (162-242 us) sits 50 uV (input-referred) from A after the 0.5 V step, so
* CMRR is 80 dB. A and B carry a 25 kHz ripple of +-5 mV that cancels over
* two outer periods; other values sit between the windows. From 72 us a
* 1 MHz pulse of zero mean sits at +9.42 mV at every sampling instant (k us +
* 5 ns), so the sampled figure reads A's mean plus 500 uV. done crosses
* vddd/2 at 56 us (44 us after the reset).

.param va = -188.4u
.param vb = {va + 50u*18.84}
vvddd  vddd   0  pwl(0 0 10u 1.2)
vdone  done   0  pwl(0 0 54u 0 58u 1.2)
vcms   cmstep 0  pwl(0 0 152u 0 153u 0.5)

vod    nod    0  pwl(0 0.5  35.99u 0.5  36u -0.1884  44u -0.1884  44.01u 0.3
+                    58.99u 0.3  59u 9.42m  61.5u 9.42m  61.51u -0.05
+                    71.99u -0.05  72u {va}  152u {va}  152.01u 0.02
+                    161.99u 0.02  162u {vb}  242u {vb})
vrip   nrip   0  pulse(-5m 5m 72u 1n 1n 19.999u 40u)
* 250 ns at the top (plateau and half edges) against 750 ns below: zero mean
.param vfast = 9.42m
vfast  nfast  0  pulse({-vfast/3} {vfast} {72u-100n} 50n 50n 200n 1u)

boutp  outp   0  v = 1.65 + (v(nod) + (time > 71u ? v(nrip) + v(nfast) : 0))/2
boutn  outn   0  v = 1.65 - (v(nod) + (time > 71u ? v(nrip) + v(nfast) : 0))/2

.include $ROOT/benches/chan.meas
.end
