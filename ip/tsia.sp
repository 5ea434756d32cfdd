* ============================================================================
* tsia.sp : thermal-sensor readout channel, all analog blocks
* ============================================================================
* Not a leaf: the benches include it and signoff supplies the leaf cells.
* cw* capacitors are estimated wire loads on the nets between leaves.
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
xdrv     ph1i ph2i ph1o ph2o cal_h so1 so1b so2 so2b so3 so3b so4 so4b
+        si1 si1b si2 si2b vdd vss chopdrv

* ---- Input choppers and pairs ------------------------------------------------
xcore    inp inn so1 so1b so2 so2b so3 so3b so4 so4b si1 si1b si2 si2b
+        yp yn xp xn ntail_p ntail_n n1p n1n vdd vss core

* ---- Conveyors ---------------------------------------------------------------
xconv    n1p n1n xp xn ntail_p ntail_n zp zn zcm zcm trkp trkn trkp trkn
+        ibcv vdd vss conveyor

* ---- Demodulators ------------------------------------------------------------
* gates shared with the input sets: do1 = so1, do2 = so4, di1 = si1, di2 = si2
xdem     zp zn outp outn si1 si1b si2 si2b so1 so1b so4 so4b vdd vss demod

* ---- Bias and trim -----------------------------------------------------------
xbias    ibcv ibdac vdd vss bias
xdac     t5_h t4_h t3_h t2_h t1_h t0_h th_h xp xn ibdac vdd vss trimdac

* ---- Comparator --------------------------------------------------------------
xcmp     outp outn strobe_h cmp_q vdd vddd vss strongarm

* ---- Wire loads --------------------------------------------------------------
* gate nets run from the drivers to both the input and the output sets
cwso1    so1   vss  40f
cwso1b   so1b  vss  40f
cwso2    so2   vss  25f
cwso2b   so2b  vss  25f
cwso3    so3   vss  25f
cwso3b   so3b  vss  25f
cwso4    so4   vss  40f
cwso4b   so4b  vss  40f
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
