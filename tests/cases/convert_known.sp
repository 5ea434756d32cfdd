convert measurement known-answer deck
* ============================================================================
* convert_known.sp : known frame, result and edges through convert.meas
* ============================================================================
* conv rises at 98.5 us and valid 160 cycles later, at 258.5 us. result is
* 6360 (r12 r11 r7 r6 r4 r3 set), so mu = 1/2. The output sits at 0.96 V over
* cycles 0-79 and at 1.0872 V from cycle 80 (step at 178.1 us), so with the
* weights 159 - m it reads 0.96 + 0.1272 * 3160 / 12720 = 0.9916 V, and
* mu_ref = 0.516458 with vbg at 1.2 V. v2 is 24 mV at the frame's end, a
* residue of 0.1. vddc draws 100 uA at 3.3 V. p1e falls 5 ns after every
* falling clock edge; so1 moves 30 ns after each chopping edge (tchop_c 18 us
* + k 5 us), and si1 22 ns after the edge at 153 us.

.param xlo = 0.96
.param xhi = 1.0872
.param tgate = 30n
.csparam frame_n = 160
.csparam tchop_c = 18u
.csparam t_stop = 262u

vvddd  vddd  0  1.2
vvddc  vddc  0  3.3
rload  vddc  0  33k
vvbg   vbg   0  1.2
vconv  conv  0  pwl(0 0 98.5003u 0 98.5005u 1.2 99.5003u 1.2 99.5005u 0)
vvalid valid 0  pwl(0 0 258.5003u 0 258.5005u 1.2 259.5003u 1.2 259.5005u 0)
vrange range_err 0 0

* ---- result 6360, binary 1 1000 1101 1000 -------------------------------------
vr12   r12   0  pwl(0 0 258.5003u 0 258.5005u 1.2)
vr11   r11   0  pwl(0 0 258.5003u 0 258.5005u 1.2)
vr7    r7    0  pwl(0 0 258.5003u 0 258.5005u 1.2)
vr6    r6    0  pwl(0 0 258.5003u 0 258.5005u 1.2)
vr4    r4    0  pwl(0 0 258.5003u 0 258.5005u 1.2)
vr3    r3    0  pwl(0 0 258.5003u 0 258.5005u 1.2)
vr0    r0    0  0
vr1    r1    0  0
vr2    r2    0  0
vr5    r5    0  0
vr8    r8    0  0
vr9    r9    0  0
vr10   r10   0  0
vr13   r13   0  0
vr14   r14   0  0
vr15   r15   0  0
vr16   r16   0  0
vr17   r17   0  0
vr18   r18   0  0
vr19   r19   0  0
vr20   r20   0  0
vr21   r21   0  0

* ---- channel output -------------------------------------------------------------
vod    nod   0  pwl(0 {xlo} 178.1u {xlo} 178.101u {xhi})
boutp  outp  0  v = 1.65 + v(nod)/2
boutn  outn  0  v = 1.65 - v(nod)/2

* ---- converter and channel nets that the measurement reads ----------------------------
xadc   tsia_adc_known

.subckt tsia_adc_known
xdsm   dsm_known
xtsia  tsia_known
.ends

.subckt dsm_known
vp1e   p1e   0  pulse(3.3 0 5n 1n 1n 0.498u 1u)
vv2p   v2p   0  pwl(0 1.65 258u 1.65 258.3u 1.662)
vv2n   v2n   0  pwl(0 1.65 258u 1.65 258.3u 1.638)
.ends

.subckt tsia_known
vso1   so1   0  pulse(0 3.3 {18u+5u+tgate} 1n 1n {5u-1n} 10u)
vsi1   si1   0  pwl(0 3.3 {153u+22n} 3.3 {153u+23n} 0)
vso1b  so1b  0  0
vso2   so2   0  0
vso2b  so2b  0  3.3
vsi1b  si1b  0  0
vsi2   si2   0  0
vsi2b  si2b  0  3.3
vdo1   do1   0  3.3
vdo1b  do1b  0  0
vdo2   do2   0  0
vdo2b  do2b  0  3.3
.ends

.include $ROOT/benches/convert.meas
.end
