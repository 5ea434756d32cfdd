* ============================================================================
* model_cells.sp : ideal cells on the channel's ports, known parameters
* ============================================================================
* For the model bench's block decks (tests/test_model.py). Both input sets
* as ideal 50 ohm switches with 1 pF on each Y; unit 2500 ohm; X follower
* 0.995 with one pole of 40 ns and Rx 4 ohm; Z over X 0.99; each Z copy
* 1 Mohm; CMFB ideal at vdd/2; DAC unit 0.2 uA, half unit in xp with th low;
* 1 uA of offset out of zp; demodulators straight through.

.subckt rppd 1 2 3 w=1u l=1u
r1     1 2 2500
.ends rppd

* ---- Core: both chopper sets as ideal switches, 1 pF on each Y ---------------
.subckt core inp inn so1 so1b so2 so2b sc scb si1 si1b si2 si2b yp yn xp xn
+ ntail_p ntail_n n1p n1n vdd vss
* switch: 50 ohm above a gate of 1.65 V, 1e-12 S below, smooth over 50 mV
bso1a  inp ca  i = (v(inp)-v(ca))*(0.01*(1+tanh((v(so1)-1.65)/0.05)) + 1e-12)
bso1b  inn cb  i = (v(inn)-v(cb))*(0.01*(1+tanh((v(so1)-1.65)/0.05)) + 1e-12)
bso2a  inp cb  i = (v(inp)-v(cb))*(0.01*(1+tanh((v(so2)-1.65)/0.05)) + 1e-12)
bso2b  inn ca  i = (v(inn)-v(ca))*(0.01*(1+tanh((v(so2)-1.65)/0.05)) + 1e-12)
bsi1a  ca  yp  i = (v(ca)-v(yp))*(0.01*(1+tanh((v(si1)-1.65)/0.05)) + 1e-12)
bsi1b  cb  yn  i = (v(cb)-v(yn))*(0.01*(1+tanh((v(si1)-1.65)/0.05)) + 1e-12)
bsi2a  ca  yn  i = (v(ca)-v(yn))*(0.01*(1+tanh((v(si2)-1.65)/0.05)) + 1e-12)
bsi2b  cb  yp  i = (v(cb)-v(yp))*(0.01*(1+tanh((v(si2)-1.65)/0.05)) + 1e-12)
cyp    yp  vss 1p
cyn    yn  vss 1p
enp    n1p vss yp vss 1
enn    n1n vss yn vss 1
rtp    ntail_p vss 1meg
rtn    ntail_n vss 1meg
.ends core

* ---- Chopper drivers: each gate net follows its phase --------------------------
.subckt chopdrv ph1i ph2i ph1o ph2o cal_h so1 so1b so2 so2b sc scb
+ si1 si1b si2 si2b do1 do1b do2 do2b vdd vss
eso1   so1  vss ph1o vss 1
eso1b  so1b vss vdd ph1o 1
eso2   so2  vss ph2o vss 1
eso2b  so2b vss vdd ph2o 1
esi1   si1  vss ph1i vss 1
esi1b  si1b vss vdd ph1i 1
esi2   si2  vss ph2i vss 1
esi2b  si2b vss vdd ph2i 1
edo1   do1  vss ph1o vss 1
edo1b  do1b vss vdd ph1o 1
edo2   do2  vss ph2o vss 1
edo2b  do2b vss vdd ph2o 1
esc    sc   vss vss vss 1
escb   scb  vss vdd vss 1
rcal   cal_h vss 1meg
.ends chopdrv

* ---- Conveyor: X follower, copies, Ri, Ro, CMFB ---------------------------------
.subckt conveyor n1p n1n xp xn ntail_p ntail_n zp zn zcm cmi tap tan tgp tgn
+ ibcv vdd vss
* follower 0.995, pole 1 kohm x 40 pF
efp    fp  vss n1p vss 0.995
rfp    fp  gp  1k
cfp    gp  vss 40p
ehp    hp  vss gp  vss 1
vsxp   hp  sp  0
rxp    sp  xp  4
efn    fn  vss n1n vss 0.995
rfn    fn  gn  1k
cfn    gn  vss 40p
ehn    hn  vss gn  vss 1
vsxn   hn  sn  0
rxn    sn  xn  4
* Z copies: 0.99 of the X stage's current, 1 Mohm each
fzp    vss zp  vsxp 0.99
fzn    vss zn  vsxn 0.99
rzp    zp  vss 1meg
rzn    zn  vss 1meg
ioff   vss zp  dc 1u
* Ri: two halves of two units; Ro/2 = 25 kohm
xri1a  xp  rim vss rppd w=2u l=19.1u
xri1b  xp  rim vss rppd w=2u l=19.1u
xri2a  rim xn  vss rppd w=2u l=19.1u
xri2b  rim xn  vss rppd w=2u l=19.1u
rop    zp  zcm 25k
ron    zn  zcm 25k
* CMFB: midpoint held at vdd/2
ecm    ref vss vdd vss 0.5
rcm    zcm ref 1
rcmi   cmi vss 1meg
rtp    tap vss 1meg
rtn    tan vss 1meg
rgp    tgp vss 1meg
rgn    tgn vss 1meg
rib    ibcv vss 1meg
.ends conveyor

* ---- Demodulators: straight through 100 ohm ------------------------------------
.subckt demod zp zn outp outn di1n di1p di2n di2p do1n do1p do2n do2p vdd vss
rp     zp  outp 100
rn     zn  outn 100
.ends demod

* ---- Bias: loads only ---------------------------------------------------------
.subckt bias ibcv ibdac nv nvg vdd vss
r1     ibcv  vss 1meg
r2     ibdac vss 1meg
r3     nv    vss 1meg
.ends bias

* ---- Trim DAC: 63.5 units split by the code --------------------------------------
.subckt trimdac t5 t4 t3 t2 t1 t0 th xp xn ibdac vdd vss
bip    vdd xp  i = 0.2u*(32*u(v(t5)-1.65) + 16*u(v(t4)-1.65) + 8*u(v(t3)-1.65)
+                 + 4*u(v(t2)-1.65) + 2*u(v(t1)-1.65) + u(v(t0)-1.65) + 0.5*(1-u(v(th)-1.65)))
bin    vdd xn  i = 0.2u*63.5 - 0.2u*(32*u(v(t5)-1.65) + 16*u(v(t4)-1.65) + 8*u(v(t3)-1.65)
+                 + 4*u(v(t2)-1.65) + 2*u(v(t1)-1.65) + u(v(t0)-1.65) + 0.5*(1-u(v(th)-1.65)))
.ends trimdac
