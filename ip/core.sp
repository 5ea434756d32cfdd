* ============================================================================
* core.sp : input choppers and conveyor input pairs
* ============================================================================
* Ports beyond the block table: none. Outer switches so1 (inp->ca, inn->cb)
* and so2 (inp->cb, inn->ca), the calibration short sc (inp->ca, inp->cb),
* inner phases si1 (straight) and si2 (crossed), each with its complement for
* the half-size dummies.
.subckt core inp inn so1 so1b so2 so2b sc scb si1 si1b si2 si2b
+ yp yn xp xn ntail_p ntail_n n1p n1n vdd vss

* ---- Outer chopper, 25 kHz -------------------------------------------------
* W/L 40: Ron 154 ohm at 1.27 V, slow (300 allowed); W/2 dummies each side
* take the charge.
* Both legs of a phase share one gate net, so they switch together.
xso1a  ca   so1  inp  vss  sg13_hv_nmos w=18u  l=0.45u ng=2
xdo1a  inp  so1b inp  vss  sg13_hv_nmos w=9u   l=0.45u ng=1
xdo1b  ca   so1b ca   vss  sg13_hv_nmos w=9u   l=0.45u ng=1
xso1b  cb   so1  inn  vss  sg13_hv_nmos w=18u  l=0.45u ng=2
xdo1c  inn  so1b inn  vss  sg13_hv_nmos w=9u   l=0.45u ng=1
xdo1d  cb   so1b cb   vss  sg13_hv_nmos w=9u   l=0.45u ng=1
xso2a  cb   so2  inp  vss  sg13_hv_nmos w=18u  l=0.45u ng=2
xdo2a  inp  so2b inp  vss  sg13_hv_nmos w=9u   l=0.45u ng=1
xdo2b  cb   so2b cb   vss  sg13_hv_nmos w=9u   l=0.45u ng=1
xso2b  ca   so2  inn  vss  sg13_hv_nmos w=18u  l=0.45u ng=2
xdo2c  inn  so2b inn  vss  sg13_hv_nmos w=9u   l=0.45u ng=1
xdo2d  ca   so2b ca   vss  sg13_hv_nmos w=9u   l=0.45u ng=1

* ---- Calibration short -------------------------------------------------------
* both conveyor inputs on inp while the outer set is open; DC only, so small
xsca   ca   sc   inp  vss  sg13_hv_nmos w=4u   l=0.45u ng=1
xdca   ca   scb  ca   vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xscb   cb   sc   inp  vss  sg13_hv_nmos w=4u   l=0.45u ng=1
xdcb   cb   scb  cb   vss  sg13_hv_nmos w=2u   l=0.45u ng=1

* ---- Inner chopper, 100 kHz ------------------------------------------------
xsi1a  yp   si1  ca   vss  sg13_hv_nmos w=18u  l=0.45u ng=2
xdi1a  ca   si1b ca   vss  sg13_hv_nmos w=9u   l=0.45u ng=1
xdi1b  yp   si1b yp   vss  sg13_hv_nmos w=9u   l=0.45u ng=1
xsi1b  yn   si1  cb   vss  sg13_hv_nmos w=18u  l=0.45u ng=2
xdi1c  cb   si1b cb   vss  sg13_hv_nmos w=9u   l=0.45u ng=1
xdi1d  yn   si1b yn   vss  sg13_hv_nmos w=9u   l=0.45u ng=1
xsi2a  yn   si2  ca   vss  sg13_hv_nmos w=18u  l=0.45u ng=2
xdi2a  ca   si2b ca   vss  sg13_hv_nmos w=9u   l=0.45u ng=1
xdi2b  yn   si2b yn   vss  sg13_hv_nmos w=9u   l=0.45u ng=1
xsi2b  yp   si2  cb   vss  sg13_hv_nmos w=18u  l=0.45u ng=2
xdi2c  cb   si2b cb   vss  sg13_hv_nmos w=9u   l=0.45u ng=1
xdi2d  yp   si2b yp   vss  sg13_hv_nmos w=9u   l=0.45u ng=1

* ---- Input pairs, wells on vdd ---------------------------------------------
* body effect lifts the sources, so the drains keep 0.3 V at 125 C and 0.47 V CM
* 800 um2 a device for 1/f; W/L 200 puts 15 uA near weak inversion, where
* gm/Id is near 14 /V at 125 C (8.8 at W/L 50): the pairs set half the white
* floor
xmyp   n1p  yp   ntail_p vdd     sg13_hv_pmos w=400u l=2u ng=16
xmxp   dp   xp   ntail_p vdd     sg13_hv_pmos w=400u l=2u ng=16
xmyn   n1n  yn   ntail_n vdd     sg13_hv_pmos w=400u l=2u ng=16
xmxn   dn   xn   ntail_n vdd     sg13_hv_pmos w=400u l=2u ng=16

* ---- Mirror loads ----------------------------------------------------------
* diode on the X side. 16 kohm of degeneration (gm R near 2.5) cuts the
* devices' thermal and flicker noise instead of a long L. The 2 pF bypass
* (zero at 5 MHz) takes the degeneration away inside the X loop's bandwidth,
* where it would put a pole near 5 MHz on the diode node.
* W 90 um keeps the output device saturated with n1 near 0.6 V at 125 C: n1
* swings with the signal, and at W 30 um its output conductance cost 2% of
* gain.
xmdp   dp   dp   sdp  vss  sg13_hv_nmos w=90u  l=4u  ng=6
xrdp   sdp  vss  vss  rppd w=1u l=61.6u
xcdp   sdp  vss  cap_cmim w=36u l=36u
xmop   n1p  dp   sop  vss  sg13_hv_nmos w=90u  l=4u  ng=6
xrop   sop  vss  vss  rppd w=1u l=61.6u
xcop   sop  vss  cap_cmim w=36u l=36u
xmdn   dn   dn   sdn  vss  sg13_hv_nmos w=90u  l=4u  ng=6
xrdn   sdn  vss  vss  rppd w=1u l=61.6u
xcdn   sdn  vss  cap_cmim w=36u l=36u
xmon   n1n  dn   son  vss  sg13_hv_nmos w=90u  l=4u  ng=6
xron   son  vss  vss  rppd w=1u l=61.6u
xcon   son  vss  cap_cmim w=36u l=36u
.ends core
