loop measurement known-answer deck
* ============================================================================
* loop_known.sp : synthetic loops, loads at the breaks, through loop.meas
* ============================================================================
* Each loop senses its gate g with a gain stage and two RC sections of 1 kohm
* with buffers, -A0/((1 + jf/p1)(1 + jf/p2)), and drives its node d through
* rout; cl loads the gate. With d joined to g the loop gain is
*   T = A0/((1 + jf/p1)(1 + jf/p2)(1 + jf rout cl 2 pi))
* Each X return also takes kc times the other X gate, so the X pair's common
* mode reads (1 + kc) A0 and its differential mode (1 - kc) A0 (a0p = a0n).
* The breaks are those of loop.sp.

.param a0p=1000  p1p=10k  p2p=10meg
.param a0n=1000  p1n=10k  p2n=10meg
.param kc=-0.5
.param a0c=200   p1c=20k  p2c=5meg
.param kr=0      fr=50meg
.param a0tp=500  p1tp=30k p2tp=20meg
.param a0tn=100  p1tn=30k p2tn=5meg
.param a0b=300   p1b=3k   p2b=8meg
.param rout=1k   cl=2p
.param twopi=6.283185307179586

* ---- Plus X loop ---------------------------------------------------------------
egp    ngp    ngq  xpg  0    {a0p}
ekp    ngq    0    xng  0    {a0p*kc}
rp1    ngp    np1  1k
cp1    np1    0    {1/(twopi*1k*p1p)}
ebp    np2    0    np1  0    1
rp2    np2    np3  1k
cp2    np3    0    {1/(twopi*1k*p2p)}
erp    np4    0    np3  0    -1
rop    np4    xp   {rout}
clp    xpg    0    {cl}

* ---- Minus X loop --------------------------------------------------------------
egn    ngn    ngr  xng  0    {a0n}
ekn    ngr    0    xpg  0    {a0n*kc}
rn1    ngn    nn1  1k
cn1    nn1    0    {1/(twopi*1k*p1n)}
ebn    nn2    0    nn1  0    1
rn2    nn2    nn3  1k
cn2    nn3    0    {1/(twopi*1k*p2n)}
ern    nn4    0    nn3  0    -1
ron    nn4    xn   {rout}
cln    xng    0    {cl}

* ---- CMFB loop -------------------------------------------------------------------
egc    ngc    0    zcmg 0    {a0c}
rc1    ngc    nc1  1k
cc1    nc1    0    {1/(twopi*1k*p1c)}
ebc    nc2    0    nc1  0    1
rc2    nc2    nc3  1k
cc2    nc3    0    {1/(twopi*1k*p2c)}
erc    nc4    ncr  nc3  0    -1
roc    nc4    zcm  {rout}
clc    zcmg   0    {cl}
* resonant path, off unless a case sets kr: kr/(1 + s R C + s^2 L C), peak
* 5 kr at fr, so that the loop gain can rise back through unity
ekr    nr1    0    zcmg 0    {kr}
lr1    nr1    nr2  {5*1k/(twopi*fr)}
rr1    nr2    nr3  1k
cr1    nr3    0    {1/(twopi*fr*5*1k)}
erk    ncr    0    nr3  0    -1

* ---- Tracking loops ----------------------------------------------------------
egtp   ngtp   0    tapg 0    {a0tp}
rtp1   ngtp   ntp1 1k
ctp1   ntp1   0    {1/(twopi*1k*p1tp)}
ebtp   ntp2   0    ntp1 0    1
rtp2   ntp2   ntp3 1k
ctp2   ntp3   0    {1/(twopi*1k*p2tp)}
ertp   ntp4   0    ntp3 0    -1
rotp   ntp4   tap  {rout}
cltp   tapg   0    {cl}
egtn   ngtn   0    tang 0    {a0tn}
rtn1   ngtn   ntn1 1k
ctn1   ntn1   0    {1/(twopi*1k*p1tn)}
ebtn   ntn2   0    ntn1 0    1
rtn2   ntn2   ntn3 1k
ctn2   ntn3   0    {1/(twopi*1k*p2tn)}
ertn   ntn4   0    ntn3 0    -1
rotn   ntn4   tan  {rout}
cltn   tang   0    {cl}

* ---- CTAT loop, opened between nv and nvg as in loop.sp ---------------------------
egb    ngb    0    nvg  0    {a0b}
rb1    ngb    nb1  1k
cb1    nb1    0    {1/(twopi*1k*p1b)}
ebb    nb2    0    nb1  0    1
rb2    nb2    nb3  1k
cb2    nb3    0    {1/(twopi*1k*p2b)}
erb    nb4    0    nb3  0    -1
rob    nb4    nv   {rout}
clb    nvg    0    {cl}

* ---- Loop breaks, as in loop.sp ----------------------------------------------------
* ileak stays at 0 A unless a case drives DC through the plus break
ileak  xpg    0    0
vbxp   xpg    xp   dc 0 ac 0
ibxp   0      xp   dc 0 ac 0
vbxn   xng    xn   dc 0 ac 0
ibxn   0      xn   dc 0 ac 0
vbcm   zcmg   zcm  dc 0 ac 0
ibcm   0      zcm  dc 0 ac 0
vbtp   tapg   tap  dc 0 ac 0
ibtp   0      tap  dc 0 ac 0
vbtn   tang   tan  dc 0 ac 0
ibtn   0      tan  dc 0 ac 0
vbbias nvg    nv   dc 0 ac 0
ibbias 0      nv   dc 0 ac 0

.include $ROOT/benches/loop.meas
.end
