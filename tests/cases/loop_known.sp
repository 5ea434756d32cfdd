loop measurement known-answer deck
* ============================================================================
* loop_known.sp : synthetic two-pole loops through loop.meas
* ============================================================================
* Each return is -A0 / ((1 + jf/p1)(1 + jf/p2)) times its injected gate, made
* of a gain stage and two RC sections of 1 kohm with buffers. The plus return
* also takes kc times the minus gate, so driving both X gates reads (1 + kc)
* times the plus loop. Two more loops stand for the Z-copy tracking loops.
* The breaks are those of loop.sp.

.param a0p=1000  p1p=10k  p2p=10meg
.param a0n=300   p1n=10k  p2n=10meg
.param kc=-0.5
.param a0c=200   p1c=20k  p2c=5meg
.param a0tp=500  p1tp=30k p2tp=20meg
.param a0tn=100  p1tn=30k p2tn=5meg
.param ax_p=0 ax_n=0 ax_cm=0 ac_cm=0 at_p=0 at_n=0
.param twopi=6.283185307179586

* ---- Plus X loop ---------------------------------------------------------------
egp    ngp    ngq  xpg  0    {a0p}
ekp    ngq    0    xng  0    {a0p*kc}
rp1    ngp    np1  1k
cp1    np1    0    {1/(twopi*1k*p1p)}
ebp    np2    0    np1  0    1
rp2    np2    np3  1k
cp2    np3    0    {1/(twopi*1k*p2p)}
erp    xp     0    np3  0    -1

* ---- Minus X loop --------------------------------------------------------------
egn    ngn    0    xng  0    {a0n}
rn1    ngn    nn1  1k
cn1    nn1    0    {1/(twopi*1k*p1n)}
ebn    nn2    0    nn1  0    1
rn2    nn2    nn3  1k
cn2    nn3    0    {1/(twopi*1k*p2n)}
ern    xn     0    nn3  0    -1

* ---- CM loop -------------------------------------------------------------------
egc    ngc    0    cmi  0    {a0c}
rc1    ngc    nc1  1k
cc1    nc1    0    {1/(twopi*1k*p1c)}
ebc    nc2    0    nc1  0    1
rc2    nc2    nc3  1k
cc2    nc3    0    {1/(twopi*1k*p2c)}
erc    zcm    0    nc3  0    -1

* ---- Tracking loops ----------------------------------------------------------
egtp   ngtp   0    tgp  0    {a0tp}
rtp1   ngtp   ntp1 1k
ctp1   ntp1   0    {1/(twopi*1k*p1tp)}
ebtp   ntp2   0    ntp1 0    1
rtp2   ntp2   ntp3 1k
ctp2   ntp3   0    {1/(twopi*1k*p2tp)}
ertp   tap    0    ntp3 0    -1
egtn   ngtn   0    tgn  0    {a0tn}
rtn1   ngtn   ntn1 1k
ctn1   ntn1   0    {1/(twopi*1k*p1tn)}
ebtn   ntn2   0    ntn1 0    1
rtn2   ntn2   ntn3 1k
ctn2   ntn3   0    {1/(twopi*1k*p2tn)}
ertn   tan    0    ntn3 0    -1

* ---- Loop breaks, as in loop.sp --------------------------------------------------
* ileak stays at 0 A unless a case drives DC through the plus break
ileak  xpg    0    0
lbxp   xp     xpg  1g
cbxp   xpg    ixp  1
vbxp   ixp    0    dc 0 ac {ax_p + ax_cm}
lbxn   xn     xng  1g
cbxn   xng    ixn  1
vbxn   ixn    0    dc 0 ac {ax_n + ax_cm}
lbcm   zcm    cmi  1g
cbcm   cmi    icm  1
vbcm   icm    0    dc 0 ac {ac_cm}
lbtp   tap    tgp  1g
cbtp   tgp    itp  1
vbtp   itp    0    dc 0 ac {at_p}
lbtn   tan    tgn  1g
cbtn   tgn    itn  1
vbtn   itn    0    dc 0 ac {at_n}

.include $ROOT/benches/loop.meas
.end
