noise measurement known-answer deck
* ============================================================================
* noise_known.sp : known thermal noise through noise.meas
* ============================================================================
* 1 kohm a leg ahead of an ideal differential gain of 20 with one pole at
* 10 kHz, then 100 kohm in series with each output (open, so it only adds
* its noise), all at 125 C. Input-referred at 10 kHz, where the gain is down
* by sqrt(2): 4kT (2 kohm + 2 x 100 kohm x 2 / 20^2). Output common mode
* 1.65 V, half the 3.3 V supply.

.temp 125
vvdd   vdd    0  3.3
vcm    cm     0  1.65

vsenp  sensp0 0  0.70
vnin   sensp  sensp0 dc 0 ac 1
rsenp  sensp  inp  1k
csenp  inp    0    1p
vsenn  sensn  0  0.60
rsenn  sensn  inn  1k
csenn  inn    0    1p

* ---- Gain of 20, pole at 10 kHz (1 kohm, 15.915 nF) --------------------------
egain  nga    0    inp inn 20
rpole  nga    ngb  1k
cpole  ngb    0    15.9155n
eoutp  outpi  cm   ngb 0  0.5
eoutn  outni  cm   ngb 0 -0.5
routp  outpi  outp 100k
routn  outni  outn 100k

.include $ROOT/benches/noise.meas
.end
