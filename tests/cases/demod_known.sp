demod measurement known-answer deck
* ============================================================================
* demod_known.sp : gate-controlled resistors through demod.meas
* ============================================================================
* Each transmission gate is a resistor that conducts while its n gate is
* high: inner gates 1.2 kohm, outer gates 1.5 kohm, except the inner crossed
* gate from zp, which reads rbad + 100 ohm/V above vbad (2055 ohm at the top
* level, 2.55 V), and the outer crossed gate from dn, which reads robad +
* 100 ohm/V below vlow (off by default).

.param vdd=3.3
vvdd   vdd  0 {vdd}
.csparam dem_vdd = {vdd}
vzp    zp   0 1.5
vzn    zn   0 1.5

vdi1n  di1n 0 {vdd}
vdi1p  di1p 0 0
vdi2n  di2n 0 0
vdi2p  di2p 0 {vdd}
vdo1n  do1n 0 {vdd}
vdo1p  do1p 0 0
vdo2n  do2n 0 0
vdo2p  do2p 0 {vdd}

.param rin=1.2k rout=1.5k rbad=2k vbad=2.0
.param robad=1.5k vlow=0
.subckt demod zp zn outp outn di1n di1p di2n di2p do1n do1p do2n do2p vdd vss
b1a  zp   dp   i = v(di1n) > 1.65 ? v(zp,dp)/rin : 1e-12*v(zp,dp)
b1b  zn   dn   i = v(di1n) > 1.65 ? v(zn,dn)/rin : 1e-12*v(zn,dn)
b2a  zp   dn   i = v(di2n) > 1.65 ? v(zp,dn)/(v(zp) > vbad ? rbad + 100*(v(zp) - vbad) : rin) : 1e-12*v(zp,dn)
b2b  zn   dp   i = v(di2n) > 1.65 ? v(zn,dp)/rin : 1e-12*v(zn,dp)
b3a  dp   outp i = v(do1n) > 1.65 ? v(dp,outp)/rout : 1e-12*v(dp,outp)
b3b  dn   outn i = v(do1n) > 1.65 ? v(dn,outn)/rout : 1e-12*v(dn,outn)
b4a  dp   outn i = v(do2n) > 1.65 ? v(dp,outn)/rout : 1e-12*v(dp,outn)
b4b  dn   outp i = v(do2n) > 1.65 ? v(dn,outp)/(v(dn) < vlow ? robad + 100*(vlow - v(dn)) : rout) : 1e-12*v(dn,outp)
.ends demod

xdem   zp zn outp outn di1n di1p di2n di2p do1n do1p do2n do2p vdd 0 demod
ioutp  outp 0 10u
ioutn  outn 0 10u

.include $ROOT/benches/demod.meas
.end
