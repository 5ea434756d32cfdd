* ============================================================================
* lvlup.sp : 1.2 V to 3.3 V level shifter
* ============================================================================
* Port yb (complementary output) is added to the architecture's table.
*
* Sized at ss, -40 C, vddd 1.08 V against vdd 3.6 V: a pull-down at
* Vgs = 1.08 V must overcome a cross-coupled PMOS whose gate sits at vss.
* The PMOS are kept narrow and long so the pull-down wins by about 4x there.

.subckt lvlup a y yb vddd vdd vss

* input inverter on vddd
xmip  ab  a   vddd vddd sg13_hv_pmos w=2u    l=0.4u  ng=1
xmin  ab  a   vss  vss  sg13_hv_nmos w=1u    l=0.45u ng=1

* pull-downs, gate drive only vddd
xmna  na  a   vss  vss  sg13_hv_nmos w=2u    l=0.45u ng=1
xmnb  nb  ab  vss  vss  sg13_hv_nmos w=2u    l=0.45u ng=1

* cross-coupled loads, weak on purpose
xmpa  na  nb  vdd  vdd  sg13_hv_pmos w=0.5u  l=4u    ng=1
xmpb  nb  na  vdd  vdd  sg13_hv_pmos w=0.5u  l=4u    ng=1

* output inverters on vdd
xmpy  y   na  vdd  vdd  sg13_hv_pmos w=2u    l=0.4u  ng=1
xmny  y   na  vss  vss  sg13_hv_nmos w=1u    l=0.45u ng=1
xmpyb yb  nb  vdd  vdd  sg13_hv_pmos w=2u    l=0.4u  ng=1
xmnyb yb  nb  vss  vss  sg13_hv_nmos w=1u    l=0.45u ng=1

.ends lvlup
