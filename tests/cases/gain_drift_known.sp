gain drift measurement known-answer deck
* ============================================================================
* gain_drift_known.sp : known gains at -40 and 125 C through gain_drift.meas
* ============================================================================
* From 20 us the sensor reads 50 mV and the output 50 mV times
* G(T) = 20 (1 + a (T - 27)), a = -2e-5 /K, with a 25 kHz ripple of +-0.2 V
* that cancels over the 40 us window: G(-40) = 20.0268 (26.0322 dB),
* G(125) = 19.9608 (26.0036 dB), drift 100 (G(125) / G(-40) - 1) = -0.3296%.
* Before 20 us the input is 0.2 V and the output -3 V, so an early window
* shows.

.param drift_a=-2e-5
vsd    nsd    0  pwl(0 0.2  19.9u 0.2  20u 0.05)
vod    nod    0  pwl(0 -3   19.9u -3   20u 0.05)
vrip   nrip   0  pulse(-0.2 0.2 20u 1n 1n 19.999u 40u)

bsenp  sensp  0  v = 0.65 + v(nsd)/2
bsenn  sensn  0  v = 0.65 - v(nsd)/2
boutp  outp   0  v = 1.65 + (20*(1 + drift_a*(temper - 27))*v(nod) + v(nrip))/2
boutn  outn   0  v = 1.65 - (20*(1 + drift_a*(temper - 27))*v(nod) + v(nrip))/2

.include $ROOT/benches/gain_drift.meas
.end
