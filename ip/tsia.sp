* ============================================================================
* tsia.sp : thermal-sensor readout channel, all analog blocks
* ============================================================================
* Not a leaf: the benches include it and signoff supplies the leaf cells.
* cw* capacitors are estimated wire loads on the nets between leaves, outside
* the drawn core, whose own wiring comes from its extraction.
.subckt tsia inp inn outp outn ph1i ph2i ph1o ph2o cal strobe th t5 t4 t3 t2 t1 t0
+ cmp_q vdd vddd vss

* ---- Level shifters, vddd to vdd -------------------------------------------
xls_cal  cal    cal_h    cal_hb    vddd vdd vss lvlup
xls_str  strobe strobe_h strobe_hb vddd vdd vss lvlup
xls_th   th     th_h     th_hb     vddd vdd vss lvlup
xls_t5   t5     t5_h     t5_hb     vddd vdd vss lvlup
xls_t4   t4     t4_h     t4_hb     vddd vdd vss lvlup
xls_t3   t3     t3_h     t3_hb     vddd vdd vss lvlup
xls_t2   t2     t2_h     t2_hb     vddd vdd vss lvlup
xls_t1   t1     t1_h     t1_hb     vddd vdd vss lvlup
xls_t0   t0     t0_h     t0_hb     vddd vdd vss lvlup

* ---- Chopper drivers ---------------------------------------------------------
xdrv     ph1i ph2i ph1o ph2o cal_h so1 so1b so2 so2b sc scb
+        si1 si1b si2 si2b do1 do1b do2 do2b vdd vss chopdrv

* ---- Input choppers and pairs ------------------------------------------------
xcore    inp inn so1 so1b so2 so2b sc scb si1 si1b si2 si2b
+        yp yn xp xn ntail_p ntail_n n1p n1n vdd vss core

* ---- Conveyors ---------------------------------------------------------------
xconv    n1p n1n xp xn ntail_p ntail_n zp zn zcm zcm trkp trkn trkp trkn
+        ibcv vdd vss conveyor

* ---- Demodulators ------------------------------------------------------------
* inner gates shared with the inner input set, outer gates of their own
xdem     zp zn outp outn si1 si1b si2 si2b do1 do1b do2 do2b vdd vss demod

* ---- Bias and trim -----------------------------------------------------------
xbias    ibcv ibdac ctat ctat vdd vss bias
xdac     t5_h t4_h t3_h t2_h t1_h t0_h th_h xp xn ibdac vdd vss trimdac

* ---- Comparator --------------------------------------------------------------
xcmp     outp outn strobe_h cmp_q vdd vddd vss strongarm

* ---- Wire loads --------------------------------------------------------------
* the inner gate nets run from the drivers to both the input and the output
* sets; the outer ones to one set each
cwso1    so1   vss  30f
cwso1b   so1b  vss  30f
cwso2    so2   vss  30f
cwso2b   so2b  vss  30f
cwsc     sc    vss  20f
cwscb    scb   vss  20f
cwdo1    do1   vss  25f
cwdo1b   do1b  vss  25f
cwdo2    do2   vss  25f
cwdo2b   do2b  vss  25f
cwsi1    si1   vss  40f
cwsi1b   si1b  vss  40f
cwsi2    si2   vss  40f
cwsi2b   si2b  vss  40f
cwxp     xp    vss  30f
cwxn     xn    vss  30f
cwzp     zp    vss  30f
cwzn     zn    vss  30f
cwop     outp  vss  20f
cwon     outn  vss  20f
cwcal    cal_h vss  30f
cwstr    strobe_h vss 20f
cwibc    ibcv  vss  20f
cwibd    ibdac vss  20f
.ends tsia
