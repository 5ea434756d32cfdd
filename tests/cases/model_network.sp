* ============================================================================
* model_network.sp : a gain network of known value on the conveyor's ports
* ============================================================================
* For the model bench's network deck (tests/test_model.py). Ri 2400 ohm in
* two unequal halves, Ro+ 26 kohm and Ro- 23 kohm; the X stages and Z copies
* as 2 ohm and 1 Mohm paths that conduct while the bias line sits below
* vdd; 10 nA of junction leakage out of xp, zp and zn at all times.

.subckt conveyor n1p n1n xp xn ntail_p ntail_n zp zn zcm cmi tap tan tgp tgn
+ ibcv vdd vss

* ---- Gain network ------------------------------------------------------------
r1     xp  rim 1100
r2     rim xn  1300
rop    zp  zcm 26k
ron    zn  zcm 23k
* common-mode damping: open at DC
rmp    rim mcp 3.9k
cmp    n1p mcp 5.4p
rmn    rim mcn 3.9k
cmn    n1n mcn 5.4p

* ---- Stages: on while ibcv sits more than 0.5 V below vdd -----------------------
bxp    xp  vss i = (v(xp)-0.3)*0.5*(1-u(v(ibcv)-v(vdd)+0.5))
bxn    xn  vss i = (v(xn)-0.3)*0.5*(1-u(v(ibcv)-v(vdd)+0.5))
bzp    zp  vss i = v(zp)*1u*(1-u(v(ibcv)-v(vdd)+0.5))
bzn    zn  vss i = v(zn)*1u*(1-u(v(ibcv)-v(vdd)+0.5))

* ---- Leakage ------------------------------------------------------------------
ilxp   xp  vss dc 10n
ilzp   zp  vss dc 10n
ilzn   zn  vss dc 10n

* ---- Other ports: loads only ------------------------------------------------------
rtp    ntail_p vss 1meg
rtn    ntail_n vss 1meg
rcmi   cmi vss 1meg
rta    tap vss 1meg
rtb    tan vss 1meg
rgp    tgp vss 1meg
rgn    tgn vss 1meg
.ends conveyor
