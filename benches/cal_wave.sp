* cal_wave : calibration transient of the whole circuit, for the datasheet
* ============================================================================
* cal_wave.sp : calibration transient of the whole circuit
* ============================================================================
* Plot bench (make plots); no row reads it. Writes cal_wave.txt into the run
* folder for doc/plots.py: time, outp - outn, cmp_q, cal, strobe, th, done
* and the trim bits t5..t0 (logic levels at vddd).
.param sensor_k=1 sensor_dv=0 tchop=0
vcms   cmstep 0 0
.include $ROOT/benches/whole.inc

.control
save v(outp) v(outn) v(cmp_q) v(cal) v(strobe) v(th) v(done)
+    v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
tran 20n 80u uic
let vod = v(outp) - v(outn)
wrdata cal_wave.txt vod v(cmp_q) v(cal) v(strobe) v(th) v(done)
+    v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
let points = length(time)
echo "points = $&points"
.endc
.end
