bit order through the co-simulation include
* ============================================================================
* cosim_pass.sp : bit order through the co-simulation include
* ============================================================================
.param vddd = 1.2
.temp 27

.lib     $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ---- One input high at a time ---------------------------------------------
vvddd  vddd   0  {vddd}
vclk   clk    0  pwl(0 0 2u 0 2.001u {vddd} 4u {vddd} 4.001u 0)
vrst   rst_n  0  pwl(0 0 4u 0 4.001u {vddd} 6u {vddd} 6.001u 0)
vrec   recal  0  pwl(0 0 6u 0 6.001u {vddd} 8u {vddd} 8.001u 0)
vcmp   cmp_q  0  pwl(0 0 8u 0 8.001u {vddd} 10u {vddd} 10.001u 0)

* the include takes the clock as the digital node cosim_clk
aclk_in  [clk] [cosim_clk]  cosim_adc
.include $ROOT/benches/cal_cosim.inc

* span_err from the digital node that the include leaves unbridged
acosim_span  [cosim_span] [cosim_a_span]  cosim_dac
xcosim_span  span_err  cosim_a_span  vddd  0  sg13g2_buf_1

.csparam vhalf = {vddd/2}

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
set num_threads=1
option method=gear reltol=1e-4
save cal strobe th t5 t4 t3 t2 t1 t0 done span_err
tran 10n 10u 0 20n

* ---- Output word in each pattern, cal as bit 10 ----------------------------
let pattern = 0
foreach sample 1u 3u 5u 7u 9u
  let word = 0
  foreach net cal strobe th t5 t4 t3 t2 t1 t0 done span_err
    let level = -1
    meas tran level find v($net) at=$sample
    if level lt 0
      echo "no level on $net"
      quit 1
    end
    let word = 2*word
    if level gt vhalf
      let word = word + 1
    end
  end
  echo "word_$&pattern = $&word"
  let pattern = pattern + 1
end
.endc
.end
