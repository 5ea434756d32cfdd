* ============================================================================
* trimdac.sp : 6-bit steered PMOS trim current DAC
* ============================================================================
* One finger (w 1 um, l 10 um) carries half a unit, 0.113 uA at 27 C. Each bit
* is a single instance of 2^(k+1) fingers, so every weight keeps the finger's
* edge effects and costs one PSP device in the channel transient.
* Bit k high steers its current into xp, low into xn; th high steers the
* half unit into xn.

.subckt trimdac t5 t4 t3 t2 t1 t0 th xp xn ibdac vdd vss

* ---- reference: 20 fingers, 2.27 uA from the bias --------------------------
* ibdac times an rppd is flat over temperature, so the unit times Ri is
* 0.565 mV at tt from -40 to 125 C; it is 4.5% less at ff, where
* the positive span (31.25 LSB, half unit in xp) is least: 16.6 mV.
xmref ibdac ibdac vdd   vdd   sg13_hv_pmos w=20u   l=10u  ng=20

* ---- weighted sources -------------------------------------------------------
xmb5  s5    ibdac vdd   vdd   sg13_hv_pmos w=64u   l=10u  ng=64
xmb4  s4    ibdac vdd   vdd   sg13_hv_pmos w=32u   l=10u  ng=32
xmb3  s3    ibdac vdd   vdd   sg13_hv_pmos w=16u   l=10u  ng=16
xmb2  s2    ibdac vdd   vdd   sg13_hv_pmos w=8u    l=10u  ng=8
xmb1  s1    ibdac vdd   vdd   sg13_hv_pmos w=4u    l=10u  ng=4
xmb0  s0    ibdac vdd   vdd   sg13_hv_pmos w=2u    l=10u  ng=2
xmbh  sh    ibdac vdd   vdd   sg13_hv_pmos w=1u    l=10u  ng=1

* ---- complements ------------------------------------------------------------
xip5  t5b   t5    vdd   vdd   sg13_hv_pmos w=0.5u  l=0.4u  ng=1
xin5  t5b   t5    vss   vss   sg13_hv_nmos w=0.3u  l=0.45u ng=1
xip4  t4b   t4    vdd   vdd   sg13_hv_pmos w=0.5u  l=0.4u  ng=1
xin4  t4b   t4    vss   vss   sg13_hv_nmos w=0.3u  l=0.45u ng=1
xip3  t3b   t3    vdd   vdd   sg13_hv_pmos w=0.5u  l=0.4u  ng=1
xin3  t3b   t3    vss   vss   sg13_hv_nmos w=0.3u  l=0.45u ng=1
xip2  t2b   t2    vdd   vdd   sg13_hv_pmos w=0.5u  l=0.4u  ng=1
xin2  t2b   t2    vss   vss   sg13_hv_nmos w=0.3u  l=0.45u ng=1
xip1  t1b   t1    vdd   vdd   sg13_hv_pmos w=0.5u  l=0.4u  ng=1
xin1  t1b   t1    vss   vss   sg13_hv_nmos w=0.3u  l=0.45u ng=1
xip0  t0b   t0    vdd   vdd   sg13_hv_pmos w=0.5u  l=0.4u  ng=1
xin0  t0b   t0    vss   vss   sg13_hv_nmos w=0.3u  l=0.45u ng=1
xiph  thb   th    vdd   vdd   sg13_hv_pmos w=0.5u  l=0.4u  ng=1
xinh  thb   th    vss   vss   sg13_hv_nmos w=0.3u  l=0.45u ng=1

* ---- steering pairs ---------------------------------------------------------
* The on switch also cascodes its source while X sits below about 1 V.
xsp5  xp    t5b   s5    vdd   sg13_hv_pmos w=4u    l=0.4u  ng=1
xsn5  xn    t5    s5    vdd   sg13_hv_pmos w=4u    l=0.4u  ng=1
xsp4  xp    t4b   s4    vdd   sg13_hv_pmos w=2u    l=0.4u  ng=1
xsn4  xn    t4    s4    vdd   sg13_hv_pmos w=2u    l=0.4u  ng=1
xsp3  xp    t3b   s3    vdd   sg13_hv_pmos w=1u    l=0.4u  ng=1
xsn3  xn    t3    s3    vdd   sg13_hv_pmos w=1u    l=0.4u  ng=1
xsp2  xp    t2b   s2    vdd   sg13_hv_pmos w=1u    l=0.4u  ng=1
xsn2  xn    t2    s2    vdd   sg13_hv_pmos w=1u    l=0.4u  ng=1
xsp1  xp    t1b   s1    vdd   sg13_hv_pmos w=1u    l=0.4u  ng=1
xsn1  xn    t1    s1    vdd   sg13_hv_pmos w=1u    l=0.4u  ng=1
xsp0  xp    t0b   s0    vdd   sg13_hv_pmos w=1u    l=0.4u  ng=1
xsn0  xn    t0    s0    vdd   sg13_hv_pmos w=1u    l=0.4u  ng=1
xsph  xp    th    sh    vdd   sg13_hv_pmos w=1u    l=0.4u  ng=1
xsnh  xn    thb   sh    vdd   sg13_hv_pmos w=1u    l=0.4u  ng=1

.ends trimdac
