dsmota measurement known-answer deck
* ============================================================================
* dsmota_known.sp : synthetic OTA and CMFB loop through dsmota.meas
* ============================================================================
* Differential OTA: vd = v(inp) - v(inn) drives a0 vd + b vd^2 and two RC
* sections with buffers, so A = (a0 + 2 b vd)/((1 + jf/p1)(1 + jf/p2)) about
* the operating point; the outputs are vcm +- half of it, ideal sources.
* Integrator as in the bench: ci from each output back, cs at each summing
* node, cg at each gate (the load at the break), rf for DC, so that
*   T = A cs'/(ci + cs'),  cs' = cs + cg  (with ci shunted by rf)
* CMFB loop: each sink node sp, sn holds ro to vcm and co to ground and loses
* gm v(cmg); cmg is k times the mean of sp and sn behind a pole p2c, so
*   Tcm = gm ro k/((1 + jf 2 pi ro co)(1 + jf/p2c))
* Supplies draw 20 uA (vvdd) and 5 uA (vvib).

.param vdd=3.3
.param a0=1e4    b=0     p1=1k    p2=30meg
.param ci=1p     cs=0.65p cg=0.05p rf=1e10
.param gm=1e-4   ro=1meg  co=1p    k=0.5    p2c=20meg
.param cmshift=0
.param twopi=6.283185307179586

* ---- Supplies and vcm ------------------------------------------------------------
vvdd   vdd   0 {vdd}
rdd    vdd   0 165k
vvib   vib   0 {vdd}
rib    vib   0 660k
rcm1   vdd   vcm 2meg
rcm2   vcm   0   2meg
ccm    vcm   0   2p
ecmb   vcmb  0   vcm  0  1

* ---- Differential OTA ------------------------------------------------------------
bga    na    0   v = a0*(v(inp) - v(inn)) + b*(v(inp) - v(inn))*(v(inp) - v(inn))
ra1    na    na1 1k
ca1    na1   0   {1/(twopi*1k*p1)}
eba    nb    0   na1  0  1
ra2    nb    nb1 1k
ca2    nb1   0   {1/(twopi*1k*p2)}
eop    outp  vcmo nb1 0  0.5
eon    outn  vcmo nb1 0  -0.5
* a case sets cmshift to move the outputs off vcm
ecmo   vcmo  0   vcmb 0  {1 + cmshift}

* ---- Integrator network -------------------------------------------------------------
cip    sump  outn {ci}
cin    sumn  outp {ci}
rfp    sump  outn {rf}
rfn    sumn  outp {rf}
csp    sump  0   {cs}
csn    sumn  0   {cs}
cgp    inp   0   {cg}
cgn    inn   0   {cg}

* ---- CMFB loop ----------------------------------------------------------------------
rop    vcmb  sp  {ro}
cop    sp    0   {co}
gsp    sp    0   cmg  0  {gm}
ron    vcmb  sn  {ro}
con    sn    0   {co}
gsn    sn    0   cmg  0  {gm}
bcs    nc    0   v = k*(v(sp) + v(sn))/2
rc1    nc    nc1 1k
cc1    nc1   0   {1/(twopi*1k*p2c)}
ecg    cmg   0   nc1  0  1

* ---- Breaks, as in the bench --------------------------------------------------------
* ileak stays at 0 A unless a case drives DC through the plus break
ileak  inp   0   0
vbrp   inp   sump dc 0 ac 0
ibrp   0     sump dc 0 ac 0
vbrn   inn   sumn dc 0 ac 0
ibrn   0     sumn dc 0 ac 0
icmp   0     sp  dc 0 ac 0
icmn   0     sn  dc 0 ac 0

.control
set swing = 1.2
set cm_gate = cmg
set cm_gm = 1e-4
.endc

.include $ROOT/benches/dsmota.meas
.end
