lvlup block bench
* ============================================================================
* lvlup.sp : level shifter delay, pull-down margin, static current
* ============================================================================

* ---- supplies ---------------------------------------------------------------
vdd    vdd    0  {vdd}
vddd   vddd   0  {vddd}
vbuf   vddb   0  {vddd}
vddm   vddm   0  {vdd}
vdddm  vdddm  0  {vddd}

* ---- driven copy: a from a kit buffer, 50 fF of hv gates on each output -----
vdin   din    0  pulse(0 {vddd} 1u 1n 1n 1u 2u)
xbuf   a      din    vddb   0      sg13g2_buf_1
xdut   a      y      yb     vddd   vdd    0      lvlup
cy     y      0  50f
cyb    yb     0  50f

* ---- held copy: pulled node at vdd/2, opposing PMOS gate at vss -------------
* Input low to 1.5 us, then high, so the held node's source current reads
* the PMOS alone and then the PMOS less the pull-down.
vam    am     0  pwl(0 0 1.5u 0 1.501u {vddd})
xhold  am     ym     ybm    vdddm  vddm   0      lvlup
vfna   xhold.na  0  {vdd/2}
vfnb   xhold.nb  0  0

.tran 0.1n 3u

.include $ROOT/benches/lvlup.meas
.end
