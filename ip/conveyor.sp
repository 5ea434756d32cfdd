* ============================================================================
* conveyor.sp : X stages, Z copies, gain resistors and CMFB
* ============================================================================
* Ports beyond the block table: ibcv (bias current, sunk by the bias block),
* zcm (midpoint of Ro) and cmi (CMFB sense input), tap and tan (outputs of the
* drain tracking amplifiers) and tgp and tgn (gates of the Z-copy cascodes).
* The channel joins zcm to cmi, tap to tgp and tan to tgn; they are apart so
* that a bench can open those loops.
.subckt conveyor n1p n1n xp xn ntail_p ntail_n zp zn zcm cmi tap tan tgp tgn
+ ibcv vdd vss

* ---- Bias lines ------------------------------------------------------------
* PMOS unit 16u/2u carries 10 uA at Vov near 0.3 V
xmpb   ibcv ibcv vdd  vdd  sg13_hv_pmos w=16u  l=2u  ng=2
xmb1   nb   ibcv vdd  vdd  sg13_hv_pmos w=16u  l=2u  ng=2
xmnb   nb   nb   vss  vss  sg13_hv_nmos w=4u   l=2u  ng=1
* vbnc: cascode gate that holds the X devices' drains near 0.2 V
xmb2   vbnc ibcv vdd  vdd  sg13_hv_pmos w=8u   l=2u  ng=1
xmnc   vbnc vbnc vss  vss  sg13_hv_nmos w=2.4u l=2u  ng=1
* vbpc: PMOS cascode gate that leaves 0.45 V across the sources
xmb3   vbpc nb   vss  vss  sg13_hv_nmos w=2u   l=2u  ng=1
xmpc   vbpc vbpc vdd  vdd  sg13_hv_pmos w=2u   l=3.2u ng=1

* ---- Tails, 30 uA ------------------------------------------------------------
* 15 uA a pair device: the pairs set half the white noise floor
xmtp   ntail_p ibcv vdd vdd sg13_hv_pmos w=48u   l=2u ng=5
xmtn   ntail_n ibcv vdd vdd sg13_hv_pmos w=48u   l=2u ng=5

* ---- X stage, plus side ------------------------------------------------------
* 45 uA source; NMOS at Vov near 0.11 V so that the device and its cascode
* stay saturated with X down to 0.45 V at 125 C (gm near 0.7 mS). Rx from the
* loop deck: 1.2-2.1 ohm at -40 C; at 125 C 2.0-2.4 ohm, and 5.0, 7.2 and
* 14 ohm (slow, tt, fast) on the side whose X device the sensor's signal
* starves. L 3 um for flicker, since their noise current reaches the input
* through Ri/2.
xmsp   sp   ibcv vdd  vdd  sg13_hv_pmos w=72u  l=2u  ng=8
xmscp  xp   vbpc sp   vdd  sg13_hv_pmos w=72u  l=1u  ng=8
xmxcp  xp   vbnc ap   vss  sg13_hv_nmos w=160u l=1u  ng=16
xmxnp  ap   n1p  vss  vss  sg13_hv_nmos w=240u l=3u  ng=24

* ---- Z copy, plus side -------------------------------------------------------
* same device as the X stage; its cascode gate comes from the tracking amp
xmzcp  zp   tgp  azp  vss  sg13_hv_nmos w=160u l=1u  ng=16
xmznp  azp  n1p  vss  vss  sg13_hv_nmos w=240u l=3u  ng=24
xmzsp  bzp  ibcv vdd  vdd  sg13_hv_pmos w=72u  l=2u  ng=8
xmzfp  bzp  vcmo vdd  vdd  sg13_hv_pmos w=32u  l=2u  ng=4
xmzpp  zp   vbpc bzp  vdd  sg13_hv_pmos w=72u  l=1u  ng=8

* ---- X stage, minus side -----------------------------------------------------
xmsn   sn   ibcv vdd  vdd  sg13_hv_pmos w=72u  l=2u  ng=8
xmscn  xn   vbpc sn   vdd  sg13_hv_pmos w=72u  l=1u  ng=8
xmxcn  xn   vbnc an   vss  sg13_hv_nmos w=160u l=1u  ng=16
xmxnn  an   n1n  vss  vss  sg13_hv_nmos w=240u l=3u  ng=24

* ---- Z copy, minus side ------------------------------------------------------
xmzcn  zn   tgn  azn  vss  sg13_hv_nmos w=160u l=1u  ng=16
xmznn  azn  n1n  vss  vss  sg13_hv_nmos w=240u l=3u  ng=24
xmzsn  bzn  ibcv vdd  vdd  sg13_hv_pmos w=72u  l=2u  ng=8
xmzfn  bzn  vcmo vdd  vdd  sg13_hv_pmos w=32u  l=2u  ng=4
xmzpn  zn   vbpc bzn  vdd  sg13_hv_pmos w=72u  l=1u  ng=8

* ---- Drain tracking amplifiers -------------------------------------------------
* The X devices sit near the edge of saturation, where the few mV that X
* pushes through their cascode move the current by 0.4% over a 0.5 V CM step.
* Each amp holds the copy's drain (azp) on the X device's drain (ap), so the
* copy matches whatever X does. PMOS pair with wells on vdd, so that the
* output can sit a Vgs above 0.2 V inputs; 4 uA tail.
xmtap  dtp  ap   stp  vdd  sg13_hv_pmos w=16u  l=2u  ng=2
xmtzp  tap  azp  stp  vdd  sg13_hv_pmos w=16u  l=2u  ng=2
xmttp  stp  ibcv vdd  vdd  sg13_hv_pmos w=6.4u l=2u  ng=1
xmtdp  dtp  dtp  vss  vss  sg13_hv_nmos w=4u   l=8u  ng=1
xmtop  tap  dtp  vss  vss  sg13_hv_nmos w=4u   l=8u  ng=1
xmtan  dtn  an   stn  vdd  sg13_hv_pmos w=16u  l=2u  ng=2
xmtzn  tan  azn  stn  vdd  sg13_hv_pmos w=16u  l=2u  ng=2
xmttn  stn  ibcv vdd  vdd  sg13_hv_pmos w=6.4u l=2u  ng=1
xmtdn  dtn  dtn  vss  vss  sg13_hv_nmos w=4u   l=8u  ng=1
xmton  tan  dtn  vss  vss  sg13_hv_nmos w=4u   l=8u  ng=1
* the cascode gate is bootstrapped and loads nothing: 1 pF sets the unity
* gain near 8 MHz, below the parasitic poles at azp and the mirror
xctp   tap  vss  cap_cmim w=26u l=26u
xctn   tan  vss  cap_cmim w=26u l=26u

* ---- Gain resistors ----------------------------------------------------------
* Ri is one unit, 2.5 kohm, built as two halves of two whole units in
* parallel (a half-length unit keeps the full contact resistance); Ro/2 is
* ten units in series
xri1a  xp   rim  vss  rppd w=2u l=19.1u
xri1b  xp   rim  vss  rppd w=2u l=19.1u
xri2a  rim  xn   vss  rppd w=2u l=19.1u
xri2b  rim  xn   vss  rppd w=2u l=19.1u
xrop0  zp   rp1  vss  rppd w=2u l=19.1u
xrop1  rp1  rp2  vss  rppd w=2u l=19.1u
xrop2  rp2  rp3  vss  rppd w=2u l=19.1u
xrop3  rp3  rp4  vss  rppd w=2u l=19.1u
xrop4  rp4  rp5  vss  rppd w=2u l=19.1u
xrop5  rp5  rp6  vss  rppd w=2u l=19.1u
xrop6  rp6  rp7  vss  rppd w=2u l=19.1u
xrop7  rp7  rp8  vss  rppd w=2u l=19.1u
xrop8  rp8  rp9  vss  rppd w=2u l=19.1u
xrop9  rp9  zcm  vss  rppd w=2u l=19.1u
xron0  zn   rn1  vss  rppd w=2u l=19.1u
xron1  rn1  rn2  vss  rppd w=2u l=19.1u
xron2  rn2  rn3  vss  rppd w=2u l=19.1u
xron3  rn3  rn4  vss  rppd w=2u l=19.1u
xron4  rn4  rn5  vss  rppd w=2u l=19.1u
xron5  rn5  rn6  vss  rppd w=2u l=19.1u
xron6  rn6  rn7  vss  rppd w=2u l=19.1u
xron7  rn7  rn8  vss  rppd w=2u l=19.1u
xron8  rn8  rn9  vss  rppd w=2u l=19.1u
xron9  rn9  zcm  vss  rppd w=2u l=19.1u

* ---- Common-mode compensation of the X loops ---------------------------------
* In common mode Ri carries nothing, so X is a second high-impedance node
* after n1 and the X loops need pole splitting; in differential mode Ri/2
* loads X and they do not. The Ri midpoint carries the X common mode alone,
* so the Miller capacitors hang there: common mode sees 5.4 pF from X to n1
* with Ri/2 plus 3.9 kohm in series (a left-half-plane zero), differential
* mode only 5.4 pF from n1 to its virtual ground. 5.4 pF is the smallest
* size tried that keeps 60 deg at fast, -40 C; more slows the differential
* loop, which sets chopped settling (notes/conveyor-cm-loop-margin.md).
xrmp   rim  mcp  vss  rppd w=2u l=30u
xcmp   n1p  mcp  cap_cmim w=60u l=60u
xrmn   rim  mcn  vss  rppd w=2u l=30u
xcmn   n1n  mcn  cap_cmim w=60u l=60u

* ---- Output common-mode loop -------------------------------------------------
* vdd/2 reference from two equal rppd strings, 6 uA
xrr1   vdd  vref vss  rppd w=0.5u l=250u
xrr2   vref vss  vss  rppd w=0.5u l=250u
* rising cmi steers tail current away from the diode and cuts the Z sources
xmct   tc   nb   vss  vss  sg13_hv_nmos w=4u   l=2u  ng=1
xmc1   vcmo vref tc   vss  sg13_hv_nmos w=10u  l=1u  ng=2
xmc2   vdd  cmi  tc   vss  sg13_hv_nmos w=10u  l=1u  ng=2
xmcd   vcmo vcmo vdd  vdd  sg13_hv_pmos w=16u  l=2u  ng=2
.ends conveyor
