* ============================================================================
* startup.inc : bias and its loads from a supply ramp
* ============================================================================
* The deck sets tramp (supply ramp time) and tstop.

* ---- supplies: 0 to vdd in tramp, every node at 0 at t = 0 -----------------
vdd    vdd    0  pwl(0 0 {tramp} {vdd})
vdac   vdda   0  pwl(0 0 {tramp} {vdd})

* ---- bias and its loads ---------------------------------------------------
xbias  ibcv   ibdac  ctat   ctat   vdd    0      bias
xmld   ld     ld     vdd    vdd    sg13_hv_pmos w=4u l=2u ng=1
vicv   ld     ibcv   0
vidac  nda    ibdac  0

* trim DAC at mid-code with the half unit on, X nodes held at 0.6 V
xdac   vdda 0 0 0 0 0 vdda xp xn nda vdda 0 trimdac
vxp    xp     0  0.6
vxn    xn     0  0.6

.save i(vicv) i(vidac) i(vdd) @n.xbias.xms.nsg13_hv_nmos[ids]
.tran 20n {tstop} uic

* ---- probes for the measurement -------------------------------------------
* The bias draws its own supply current plus the two output currents.
.control
run
let icv   = i(vicv)
let idac  = i(vidac)
let isu   = @n.xbias.xms.nsg13_hv_nmos[ids]
let ibias = -i(vdd) + i(vidac)
.endc
