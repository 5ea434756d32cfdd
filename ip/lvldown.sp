* ============================================================================
* lvldown.sp : vdd-level input to vddd-level output, inverting
* ============================================================================
* A plain inverter on vddd. With the input at vdd (up to 3.6 V) the PMOS gate
* sits 2.3 V above its source, which the hv oxide allows, and the PMOS is then
* far below threshold, so only leakage flows in either state. Sized at ss,
* -40 C, vddd 1.08 V, where the PMOS pulls up with only 1.08 V of gate drive.

.subckt lvldown a y vddd vss
* 1.1 ns rising into 5 fF at ss, -40 C
xmp    y      a      vddd   vddd   sg13_hv_pmos w=4u    l=0.4u  ng=1
xmn    y      a      vss    vss    sg13_hv_nmos w=1u    l=0.45u ng=1
.ends lvldown
