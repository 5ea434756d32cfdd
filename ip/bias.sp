* ============================================================================
* bias.sp : PTAT and R-tracking references with start-up
* ============================================================================
* I*R across xr is n*Vt*ln(8), about 57 mV at 27 C, so the core current is
* PTAT over the rppd, and ibcv times an rppd elsewhere tracks kT/q.
* ibdac sums a PTAT copy and a CTAT Vgs/R current in the ratio that makes
* ibdac times an rppd flat from -40 to 125 C, so a trim code set at power-up
* keeps its worth when the die heats.
* Core 2 x 1.5 uA, reference 1.0 uA, ibcv 10 uA, CTAT bias 0.5 uA,
* ibdac 0.80 + 1.47 uA at 27 C.

* Ports beyond the block table: nv (drain of xmv) and nvg (gate of xmf). The
* channel joins them; they are apart so that a bench can open the CTAT loop.
.subckt bias ibcv ibdac nv nvg vdd vss

* ---- core: weak-inversion NMOS, K = 8 --------------------------------------
xm1   vn    vn    vss   vss   sg13_hv_nmos w=80u   l=1u   ng=8
xm2   n2    vn    nr    vss   sg13_hv_nmos w=640u  l=1u   ng=64
xr    nr    vss   vss         rppd         w=2u    l=292u
* The cascode holds the drain of xm2 near 0.77 V; without it the short
* xm2 moved the current 5% from 3.0 to 3.6 V.
xm2c  vp    vcn   n2    vss   sg13_hv_nmos w=10u   l=1u   ng=1

* ---- core: PMOS mirror, strong inversion ------------------------------------
xm3   vp    vp    vdd   vdd   sg13_hv_pmos w=12u   l=4u   ng=3
xm4   vn    vp    vdd   vdd   sg13_hv_pmos w=12u   l=4u   ng=3

* ---- reference branch: 2/3 of the core current, cascoded diodes ------------
xm5   vcn   vp    vdd   vdd   sg13_hv_pmos w=8u    l=4u   ng=2
xmrc  vcn   vcn   vr    vss   sg13_hv_nmos w=5u    l=2u   ng=5
xmr   vr    vr    vss   vss   sg13_hv_nmos w=5u    l=8u   ng=5

* ---- ibcv: 0.2 uA fingers, cascoded -----------------------------------------
xmoc  ibcv  vcn   nc    vss   sg13_hv_nmos w=50u   l=2u   ng=50
xmo   nc    vr    vss   vss   sg13_hv_nmos w=50u   l=8u   ng=50

* ---- ibdac, PTAT part: 4 fingers, 0.8 uA -----------------------------------
xmdc  ibdac vcn   nd    vss   sg13_hv_nmos w=4u    l=2u   ng=4
xmd   nd    vr    vss   vss   sg13_hv_nmos w=4u    l=8u   ng=4

* ---- ibdac, CTAT part: Vgs of xmv over xrv, 1.47 uA -------------------------
* xmf holds the weak-inversion Vgs of xmv (0.54 V, -1.0 mV/K) on xrv, whose
* current leaves on ibdac; 1443 um against 4 PTAT fingers cancels the slope.
* It follows Vth: ibdac times an rppd is -4.5% at ff, +4.5% at ss.
* xccv makes nv dominant over nf; without it a 20 nA step rings at 40 MHz.
xm6   nv    vp    vdd   vdd   sg13_hv_pmos w=4u    l=4u   ng=1
xmv   nv    nf    vss   vss   sg13_hv_nmos w=20u   l=2u   ng=4
xmf   ibdac nvg   nf    vss   sg13_hv_nmos w=10u   l=1u   ng=2
xrv   nf    vss   vss         rppd         w=1u    l=1443u
xccv  nv    vss               cap_cmim     w=15u   l=15u

* ---- start-up -------------------------------------------------------------
* While vdd ramps, xcku lifts vs and xms drags vp down. Once the core runs,
* xmsd (a quarter copy of xm1, 0.37 uA) holds vs at ground, and with vdd
* steady nothing flows. A weak DC pull-up was tried and dropped: it drew
* 30 nA, and in the half-off state of the ramp it lost to the pull-down.
xcku  vdd   vs                cap_cmim     w=16u   l=16u
xmsd  vs    vn    vss   vss   sg13_hv_nmos w=20u   l=1u   ng=2
xms   vp    vs    vss   vss   sg13_hv_nmos w=0.3u  l=4u   ng=1

.ends bias
