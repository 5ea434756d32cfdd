* ============================================================================
* demod.sp : inner and outer output demodulators
* ============================================================================
* Gates: inner straight (di1), inner crossed (di2), outer straight (do1),
* outer crossed (do2), each as an n gate and its p complement.
.subckt demod zp zn outp outn di1n di1p di2n di2p do1n do1p do2n do2p vdd vss

* ---- Inner demodulator, 100 kHz ---------------------------------------------
* TG: under 2 kohm over 0.9-2.4 V at slow; p gate area 1.5x the n for the weaker hole mobility
xn1a   dp   di1n zp   vss  sg13_hv_nmos w=6u   l=0.45u ng=1
xp1a   dp   di1p zp   vdd  sg13_hv_pmos w=10u  l=0.4u  ng=2
xn1b   dn   di1n zn   vss  sg13_hv_nmos w=6u   l=0.45u ng=1
xp1b   dn   di1p zn   vdd  sg13_hv_pmos w=10u  l=0.4u  ng=2
xn2a   dn   di2n zp   vss  sg13_hv_nmos w=6u   l=0.45u ng=1
xp2a   dn   di2p zp   vdd  sg13_hv_pmos w=10u  l=0.4u  ng=2
xn2b   dp   di2n zn   vss  sg13_hv_nmos w=6u   l=0.45u ng=1
xp2b   dp   di2p zn   vdd  sg13_hv_pmos w=10u  l=0.4u  ng=2

* ---- Outer demodulator, 25 kHz ----------------------------------------------
xn3a   outp do1n dp   vss  sg13_hv_nmos w=6u   l=0.45u ng=1
xp3a   outp do1p dp   vdd  sg13_hv_pmos w=10u  l=0.4u  ng=2
xn3b   outn do1n dn   vss  sg13_hv_nmos w=6u   l=0.45u ng=1
xp3b   outn do1p dn   vdd  sg13_hv_pmos w=10u  l=0.4u  ng=2
xn4a   outn do2n dp   vss  sg13_hv_nmos w=6u   l=0.45u ng=1
xp4a   outn do2p dp   vdd  sg13_hv_pmos w=10u  l=0.4u  ng=2
xn4b   outp do2n dn   vss  sg13_hv_nmos w=6u   l=0.45u ng=1
xp4b   outp do2p dn   vdd  sg13_hv_pmos w=10u  l=0.4u  ng=2
.ends demod
