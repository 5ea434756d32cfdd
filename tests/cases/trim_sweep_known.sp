trim sweep measure, known answer
* ============================================================================
* trim_sweep_known.sp : transfer of an ideal binary DAC with one bowed range
* ============================================================================
* Unit ua into xp per code step and out of xn, Ri = ri. Codes 16-31 carry
* bow extra units into xp: an end-point INL of -bow/2 LSB there.
.param ua=0.25u bow=0.3 ri=2.4k
.param e=10n
vt0    t0     0  pulse(0 1 {20u+2u}   {e} {e} {2u-e}   4u)
vt1    t1     0  pulse(0 1 {20u+4u}   {e} {e} {4u-e}   8u)
vt2    t2     0  pulse(0 1 {20u+8u}   {e} {e} {8u-e}   16u)
vt3    t3     0  pulse(0 1 {20u+16u}  {e} {e} {16u-e}  32u)
vt4    t4     0  pulse(0 1 {20u+32u}  {e} {e} {32u-e}  64u)
vt5    t5     0  pulse(0 1 {20u+64u}  {e} {e} {64u-e}  128u)
bxp nxp 0 v = {ua}*(v(t0)+2*v(t1)+4*v(t2)+8*v(t3)+16*v(t4)+32*v(t5)) + {bow*ua}*v(t4)*(1-v(t5))
bxn nxn 0 v = {ua}*(63-(v(t0)+2*v(t1)+4*v(t2)+8*v(t3)+16*v(t4)+32*v(t5)))
vvri nvri 0 {ri*1u}
viri niri 0 1u
rxp nxp 0 1
rxn nxn 0 1
rvri nvri 0 1
riri niri 0 1
.tran 20n 148u
.control
run
let ixp = v(nxp)
let ixn = v(nxn)
let vri = v(nvri)
let iri = v(niri)
.endc
.include $ROOT/benches/trim_sweep.meas
.end
