calibration logic from reset, stand-in comparator
* ============================================================================
* cosim_smoke.sp : calibration logic against a stand-in comparator
* ============================================================================
.param vddd       = 1.2
.param offset_lsb = 21.6
.param t_recal    = 1
.param t_stop     = 70u
.temp 27

.lib     $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ---- Bench sources -----------------------------------------------------------
vvddd  vddd   0  {vddd}
vclk   clk    0  pulse(0 {vddd} 0.5u 1n 1n 499n 1u)
vrst   rst_n  0  pwl(0 0 12u 0 12.001u {vddd})
* recal high for 1 us from t_recal (1 s: never)
vrec   recal  0  pwl(0 0 {t_recal} 0 {t_recal+1n} {vddd} {t_recal+1u} {vddd}
+                    {t_recal+1.001u} 0)

* ---- Stand-in comparator -----------------------------------------------------
* High while the offset left after the code (and the half step while th is
* high) is positive: offset_lsb > code - 1/2 with th high, offset_lsb > code
* with th low. It toggles at random before 44 us, which the wait must ignore,
* and the 10 ns RC holds each decision past its sampling edge as the
* comparator's latch does.
vgarb  garbage  0  pulse(0 {vddd} 0.3u 1n 1n 0.7u 2.9u)
bcmp   cmp_raw  0  v = time < 44u ? v(garbage) :
+      ( {offset_lsb}
+        - 32*(v(t5) > {vddd/2}) - 16*(v(t4) > {vddd/2}) - 8*(v(t3) > {vddd/2})
+        -  4*(v(t2) > {vddd/2}) -  2*(v(t1) > {vddd/2}) -   (v(t0) > {vddd/2})
+        + 0.5*(v(th) > {vddd/2}) > 0 ? {vddd} : 0 )
rcmp   cmp_raw  cmp_q  10k
ccmp   cmp_q    0      1p

* the include takes the clock as the digital node cosim_clk
aclk_in  [clk] [cosim_clk]  cosim_adc
.include $ROOT/benches/cal_cosim.inc

* span_err from the digital node that the include leaves unbridged
acosim_span  [cosim_span] [cosim_a_span]  cosim_dac
xcosim_span  span_err  cosim_a_span  vddd  0  sg13g2_buf_1

* ---- Loads -------------------------------------------------------------------
cl_cal     cal     0  5f
cl_strobe  strobe  0  5f
cl_th      th      0  5f
cl_t5      t5      0  5f
cl_t4      t4      0  5f
cl_t3      t3      0  5f
cl_t2      t2      0  5f
cl_t1      t1      0  5f
cl_t0      t0      0  5f
cl_done    done    0  5f
cl_span    span_err 0 5f

.csparam vhalf   = {vddd/2}
.csparam trecal  = {t_recal}
.csparam tstop   = {t_stop}

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
set num_threads=1
* levels and edges only: default reltol, 100 ns largest step
option method=gear
save cal strobe th t5 t4 t3 t2 t1 t0 done span_err
tran 5n $&tstop 0 100n

* ---- Output words in reset, at the end of the wait, at the end -------------
* cal is bit 10, done bit 1 and span_err bit 0. A comparison in let is
* written gt or lt, because ngspice reads > and < there as redirections.
let mid_levels = 0
let index = 0
let t_last = tstop - 1u
foreach sample 6u 44.4u $&t_last
  let word = 0
  foreach net cal strobe th t5 t4 t3 t2 t1 t0 done span_err
    let level = -1
    meas tran level find v($net) at=$sample
    if level lt 0
      echo "no level on $net"
      quit 1
    end
    if abs(level - vhalf) lt 0.8*vhalf
      let mid_levels = mid_levels + 1
    end
    let word = 2*word
    if level gt vhalf
      let word = word + 1
    end
  end
  echo "word_$&index = $&word"
  let index = index + 1
end
let code = floor((word - 256*floor(word/256))/4)
let span = word - 2*floor(word/2)
echo "code = $&code"
echo "span_err = $&span"
echo "mid_levels = $&mid_levels"

* ---- Timing ------------------------------------------------------------------
let t_done  = -1
let t_cal   = -1
let t_first = -1
meas tran t_done  when v(done)=$&vhalf   rise=1
meas tran t_cal   when v(cal)=$&vhalf    fall=1
meas tran t_first when v(strobe)=$&vhalf rise=1
if t_done lt 0 or t_cal lt 0 or t_first lt 0
  echo "an output never switched"
  quit 1
end
let t_done_us   = t_done*1e6
let t_cal_us    = t_cal*1e6
let t_strobe_us = t_first*1e6
echo "t_done_us = $&t_done_us"
echo "t_cal_us = $&t_cal_us"
echo "t_strobe_us = $&t_strobe_us"

* ---- Strobe pulses -----------------------------------------------------------
let high    = v(strobe) gt vhalf
let points  = length(high)
let rising  = (high[1,points-1] - high[0,points-2]) gt 0.5
let strobes = mean(rising)*(points - 1)
let after   = time gt t_done
let late    = mean(high*after*(time lt trecal))*points
echo "strobes = $&strobes"
echo "strobe_after_done = $&late"

* ---- Second search after recal -----------------------------------------------
if trecal lt tstop
  let t_undone = -1
  let t_redone = -1
  meas tran t_undone when v(done)=$&vhalf fall=1
  meas tran t_redone when v(done)=$&vhalf rise=2
  if t_undone lt 0 or t_redone lt 0
    echo "done did not fall and rise again after recal"
    quit 1
  end
  let undone_us = t_undone*1e6
  let redone_us = t_redone*1e6
  echo "t_undone_us = $&undone_us"
  echo "t_redone_us = $&redone_us"
end
.endc
.end
