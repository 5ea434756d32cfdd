loop opened the old way, for comparison with double injection
* ============================================================================
* loop_unloaded.sp : a loaded loop read through a 1 GH / 1 F break
* ============================================================================
* The CMFB loop of loop_known.sp, with cl loading its gate, opened as the
* loop bench once did: 1 GH from the driving node to the gate and 1 F from
* the gate to the AC source. The source then drives cl and the driver sees
* no load, so the reading misses the pole that rout and cl make.

.param a0c=200   p1c=20k  p2c=5meg
.param rout=1k   cl=20p
.param twopi=6.283185307179586

* ---- CMFB loop, as in loop_known.sp ------------------------------------------------
egc    ngc    0    zcmg 0    {a0c}
rc1    ngc    nc1  1k
cc1    nc1    0    {1/(twopi*1k*p1c)}
ebc    nc2    0    nc1  0    1
rc2    nc2    nc3  1k
cc2    nc3    0    {1/(twopi*1k*p2c)}
erc    nc4    0    nc3  0    -1
roc    nc4    zcm  {rout}
clc    zcmg   0    {cl}

* ---- Old break -----------------------------------------------------------------------
lbcm   zcm    zcmg 1g
cbcm   zcmg   icm  1
vbcm   icm    0    dc 0 ac 1

.control
ac dec 40 1 1g
let loop_l = -v(zcm)/v(zcmg)
let loop_mag = db(loop_l)
let loop_ph = 180 + 180/pi*cph(loop_l)
meas ac pm_old find loop_ph when loop_mag=0 fall=1 > /dev/null
echo "pm_unloaded_deg = $&pm_old"
.endc
.end
