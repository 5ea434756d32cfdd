conveyor_dc measurement known-answer deck
* ============================================================================
* conveyor_dc_known.sp : known transfer and margins through conveyor_dc.meas
* ============================================================================
* X follows the inputs (2 mV offset on the plus side); Z is 20 (1 + e(cm))
* times the X difference plus 5 mV, with e linear in the input CM from ea at
* 0.35 V to eb at 1.3 V, so zx_err_pct is 100 max(|ea|, |eb|).
* Every device the file reads is diode-connected (saturated) except xmzpp in
* the conveyor and xmyp in the core: both gates at vss, sources at vdd, drains
* ka and kb times v(inp) below vdd, so both sit in triode and the least margin
* falls at the lowest input, CM 0.35 V less 18 mV (0.332 V). A second control
* block prints each triode device's margin there, read from the kit model.

.param vdd=3.3
.param ea=5m  eb=-8m
.param ka=0.1 kb=0.3

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt

* ---- Supplies and inputs, as in conveyor_dc.sp ---------------------------------
vvdd   vdd    0  {vdd}
.csparam cdc_half = 0.018
vinp   sensp  0  0.65
vinn   sensn  0  0.65
rsenp  sensp  inp  1k
rsenn  sensn  inn  1k

* ---- X and Z -------------------------------------------------------------------
bxp    xp     0  v = v(inp) + 2m
bxn    xn     0  v = v(inn)
bzx    nzx    0  v = 1 + ea + (eb - ea)*((v(inp) + v(inn))/2 - 0.35)/0.95
bzp    zp     0  v = 1.65 + 5m + 10*v(nzx)*(v(xp) - v(xn))
bzn    zn     0  v = 1.65      - 10*v(nzx)*(v(xp) - v(xn))

* ---- Device biases -------------------------------------------------------------
* NMOS diodes at 1.2 V, PMOS diodes 1.2 V below vdd, triode drains from inp
vnd    nd     0  1.2
vpd    pd     0  2.1
eda    da     vdd  inp 0  {-ka}
edb    db     vdd  inp 0  {-kb}

.subckt conveyor nd pd da vdd vss
xmtp   pd  pd  vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xmsp   pd  pd  vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xmscp  pd  pd  vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xmxcp  nd  nd  vss vss sg13_hv_nmos w=10u l=1u ng=1
xmxnp  nd  nd  vss vss sg13_hv_nmos w=10u l=1u ng=1
xmzcp  nd  nd  vss vss sg13_hv_nmos w=10u l=1u ng=1
xmznp  nd  nd  vss vss sg13_hv_nmos w=10u l=1u ng=1
xmzsp  pd  pd  vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xmzfp  pd  pd  vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xmzpp  da  vss vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xmtn   pd  pd  vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xmsn   pd  pd  vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xmscn  pd  pd  vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xmxcn  nd  nd  vss vss sg13_hv_nmos w=10u l=1u ng=1
xmxnn  nd  nd  vss vss sg13_hv_nmos w=10u l=1u ng=1
xmzcn  nd  nd  vss vss sg13_hv_nmos w=10u l=1u ng=1
xmznn  nd  nd  vss vss sg13_hv_nmos w=10u l=1u ng=1
xmzsn  pd  pd  vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xmzfn  pd  pd  vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xmzpn  pd  pd  vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xmpb   pd  pd  vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xmb1   pd  pd  vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xmb2   pd  pd  vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xmpc   pd  pd  vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xmtap  pd  pd  vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xmtzp  pd  pd  vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xmttp  pd  pd  vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xmtan  pd  pd  vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xmtzn  pd  pd  vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xmttn  pd  pd  vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xmcd   pd  pd  vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xmnb   nd  nd  vss vss sg13_hv_nmos w=10u l=1u ng=1
xmnc   nd  nd  vss vss sg13_hv_nmos w=10u l=1u ng=1
xmb3   nd  nd  vss vss sg13_hv_nmos w=10u l=1u ng=1
xmtdp  nd  nd  vss vss sg13_hv_nmos w=10u l=1u ng=1
xmtop  nd  nd  vss vss sg13_hv_nmos w=10u l=1u ng=1
xmtdn  nd  nd  vss vss sg13_hv_nmos w=10u l=1u ng=1
xmton  nd  nd  vss vss sg13_hv_nmos w=10u l=1u ng=1
xmct   nd  nd  vss vss sg13_hv_nmos w=10u l=1u ng=1
xmc1   nd  nd  vss vss sg13_hv_nmos w=10u l=1u ng=1
xmc2   nd  nd  vss vss sg13_hv_nmos w=10u l=1u ng=1
.ends conveyor

.subckt core nd pd db vdd vss
xmyp   db  vss vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xmxp   pd  pd  vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xmdp   nd  nd  vss vss sg13_hv_nmos w=10u l=1u ng=1
xmop   nd  nd  vss vss sg13_hv_nmos w=10u l=1u ng=1
xmyn   pd  pd  vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xmxn   pd  pd  vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xmdn   nd  nd  vss vss sg13_hv_nmos w=10u l=1u ng=1
xmon   nd  nd  vss vss sg13_hv_nmos w=10u l=1u ng=1
.ends core

xconv  nd pd da vdd 0 conveyor
xcore  nd pd db vdd 0 core

* ---- Kit MOS model --------------------------------------------------------------
.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
.endc

.include $ROOT/benches/conveyor_dc.meas

* ---- Reference: both triode devices at the lowest input --------------------------
.control
alter vinp dc = 0.332
alter vinn dc = 0.368
op
let ref_a = abs(@n.xconv.xmzpp.nsg13_hv_pmos[vds]) - abs(@n.xconv.xmzpp.nsg13_hv_pmos[vdss])
let ref_b = abs(@n.xcore.xmyp.nsg13_hv_pmos[vds]) - abs(@n.xcore.xmyp.nsg13_hv_pmos[vdss])
let ref_vds_a = abs(@n.xconv.xmzpp.nsg13_hv_pmos[vds])
let ref_vds_b = abs(@n.xcore.xmyp.nsg13_hv_pmos[vds])
let ref_a_mv = ref_a*1e3
let ref_b_mv = ref_b*1e3
let ref_vds_a_mv = ref_vds_a*1e3
let ref_vds_b_mv = ref_vds_b*1e3
echo "ref_a_mv = $&ref_a_mv"
echo "ref_b_mv = $&ref_b_mv"
echo "ref_vds_a_mv = $&ref_vds_a_mv"
echo "ref_vds_b_mv = $&ref_vds_b_mv"
.endc
.end
