gain measurement known-answer deck
* ============================================================================
* gain_known.sp : known chopped gain through gain.meas
* ============================================================================
* From 20 us the sensor reads 50 mV and the output 1.0 V with a 25 kHz ripple
* of +-0.2 V that cancels over the 40 us window: gain 20, 26.021 dB. Before
* 20 us the input is 0.2 V and the output -3 V, so an early window shows.

vsd    nsd    0  pwl(0 0.2  19.9u 0.2  20u 0.05)
vod    nod    0  pwl(0 -3   19.9u -3   20u 1.0)
vrip   nrip   0  pulse(-0.2 0.2 20u 1n 1n 19.999u 40u)

bsenp  sensp  0  v = 0.65 + v(nsd)/2
bsenn  sensn  0  v = 0.65 - v(nsd)/2
boutp  outp   0  v = 1.65 + (v(nod) + v(nrip))/2
boutn  outn   0  v = 1.65 - (v(nod) + v(nrip))/2

.include $ROOT/benches/gain.meas
.end
