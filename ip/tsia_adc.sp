* ============================================================================
* tsia_adc.sp : readout channel with its delta-sigma converter
* ============================================================================
* Not a leaf: the benches include it with ip/tsia.sp and ip/dsm.sp, and
* signoff supplies the leaf cells. The channel keeps its own ports; the
* converter adds its supply vddc, the reference vbg and the logic's nets.
.subckt tsia_adc inp inn outp outn ph1i ph2i ph1o ph2o cal strobe th
+ t5 t4 t3 t2 t1 t0 cmp_q ph1o_n clk conv chop bit vbg vdd vddc vddd vss

* ---- Channel ------------------------------------------------------------------
xtsia   inp inn outp outn ph1i ph2i ph1o ph2o cal strobe th t5 t4 t3 t2 t1 t0
+       cmp_q vdd vddd vss tsia

* ---- Reservoir, 2 pF a side ---------------------------------------------------------
* Holds the output while the sampling capacitor takes its charge in p1.
xresp   outp vss cap_cmim w=36u l=36u
xresn   outn vss cap_cmim w=36u l=36u

* ---- Outer phase to the logic, for frames on outer edges -------------------------
xls_ph  ph1o ph1o_n vddd vss lvldown

* ---- Modulator ------------------------------------------------------------------------
xdsm    outp outn vbg clk conv chop bit vddc vddd vss dsm

* ---- Wire loads -----------------------------------------------------------------------
cwph    ph1o_n vss 10f
.ends tsia_adc
