demod on-resistance over the output range
* ============================================================================
* demod.sp : demodulator on-resistance over the Z swing
* ============================================================================
* Both Z nodes sit at one level, 10 uA leaves each output, and the gates are
* held in each of the four phase states in turn. The level runs from 0.75 V
* to vdd - 0.75 V, the Z swing of a full-scale input at 125 C.

* ---- Supplies and Z levels -----------------------------------------------------
vvdd   vdd  0 {vdd}
.csparam dem_vdd = {vdd}
vzp    zp   0 1.5
vzn    zn   0 1.5

* ---- Gates, set by the measurement ------------------------------------------------
vdi1n  di1n 0 {vdd}
vdi1p  di1p 0 0
vdi2n  di2n 0 0
vdi2p  di2p 0 {vdd}
vdo1n  do1n 0 {vdd}
vdo1p  do1p 0 0
vdo2n  do2n 0 0
vdo2p  do2p 0 {vdd}

* ---- Demodulators, 10 uA out of each output -------------------------------------------
xdem   zp zn outp outn di1n di1p di2n di2p do1n do1p do2n do2p vdd 0 demod
ioutp  outp 0 10u
ioutn  outn 0 10u

.include $ROOT/benches/demod.meas
.end
