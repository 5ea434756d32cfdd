func measurement known-answer deck
* ============================================================================
* func_known.sp : known gain, power and done edge through func.meas
* ============================================================================
* From 60 us the sensor reads 60 mV and the output 1.17 V with a 25 kHz ripple
* of +-0.3 V (gain 19.5, 25.801 dB); vdd 3.3 V carries 200 uA and vddd 1.2 V
* 50 uA (0.72 mW). Before 60 us: 0.2 V in, 0.3 V out, 1 mA and 0.5 mA. done
* ramps 0 to 1.2 V over 55-57 us and crosses vddd/2 at 56 us (44 us after the
* reset).

vvdd   vdd    0  pwl(0 0 10u 3.3)
vvddd  vddd   0  pwl(0 0 10u 1.2)
idd    vdd    0  pwl(0 1m   59.9u 1m   60u 200u)
iddd   vddd   0  pwl(0 0.5m 59.9u 0.5m 60u 50u)
vdone  done   0  pwl(0 0 55u 0 57u 1.2)

vsd    nsd    0  pwl(0 0.2  59.9u 0.2  60u 0.06)
vod    nod    0  pwl(0 0.3  59.9u 0.3  60u 1.17)
vrip   nrip   0  pulse(-0.3 0.3 60u 1n 1n 19.999u 40u)

bsenp  sensp  0  v = 0.65 + v(nsd)/2
bsenn  sensn  0  v = 0.65 - v(nsd)/2
boutp  outp   0  v = 1.65 + (v(nod) + v(nrip))/2
boutn  outn   0  v = 1.65 - (v(nod) + v(nrip))/2

.include $ROOT/benches/func.meas
.end
