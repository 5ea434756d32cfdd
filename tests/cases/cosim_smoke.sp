calibration logic from reset, stand-in comparator
* ============================================================================
* cosim_smoke.sp : calibration logic against a stand-in comparator
* ============================================================================
.param vddd       = 1.2
.param offset_lsb = 21.6
.temp 27

.lib     $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ---- Bench sources -----------------------------------------------------------
vvddd  vddd   0  {vddd}
vclk   clk    0  pulse(0 {vddd} 0.5u 1n 1n 499n 1u)
vrst   rst_n  0  pwl(0 0 12u 0 12.001u {vddd})

* ---- Stand-in comparator -----------------------------------------------------
* High while the offset left after the code (and the half step while th is
* high) is positive. It toggles at random before 44 us, which the wait must
* ignore, and the 10 ns RC holds each decision past its sampling edge as the
* comparator's latch does.
vgarb  garbage  0  pulse(0 {vddd} 0.3u 1n 1n 0.7u 2.9u)
bcmp   cmp_raw  0  v = time < 44u ? v(garbage) :
+      ( {offset_lsb}
+        - 32*(v(t5) > {vddd/2}) - 16*(v(t4) > {vddd/2}) - 8*(v(t3) > {vddd/2})
+        -  4*(v(t2) > {vddd/2}) -  2*(v(t1) > {vddd/2}) -   (v(t0) > {vddd/2})
+        + 0.5*(v(th) > {vddd/2}) > 0 ? {vddd} : 0 )
rcmp   cmp_raw  cmp_q  10k
ccmp   cmp_q    0      1p

.include $ROOT/benches/cal_cosim.inc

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

.csparam vhalf = {vddd/2}

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
set num_threads=1
option method=gear reltol=1e-4
save cal strobe th t5 t4 t3 t2 t1 t0 done
tran 5n 70u 0 20n

* ---- Output words in reset, at the end of the wait, after done -------------
* cal is bit 9 and done bit 0. A comparison in let is written gt or lt,
* because ngspice reads > and < there as redirections.
let mid_levels = 0
let index = 0
foreach sample 6u 44.4u 69u
  let word = 0
  foreach net cal strobe th t5 t4 t3 t2 t1 t0 done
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
let code = floor((word - 128*floor(word/128))/2)
echo "code = $&code"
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
let late    = mean(high*after)*points
echo "strobes = $&strobes"
echo "strobe_after_done = $&late"
.endc
.end
