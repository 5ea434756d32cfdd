* ============================================================================
* phases.inc : non-overlapping chopper phases on one time base
* ============================================================================
* The deck sets tchop, the start of chopping, a whole number of clock
* periods; phase 1 of both sets is high before it. Edges 2 ns, 20 ns
* non-overlap, every outer edge on an inner edge, each phase through 200 ohm.
* Every edge lies 30-54 ns after a falling clock edge, inside the converter's
* integrating phase, so that its sampling capacitor is off the channel while
* the demodulators open.

* ---- Inner, 100 kHz ----------------------------------------------------------
vph1i  ph1i_s 0 pulse({vdd} 0 {tchop+5u+30n} 2n 2n {5u+20n} 10u)
vph2i  ph2i_s 0 pulse(0 {vdd} {tchop+5u+52n} 2n 2n {5u-24n} 10u)

* ---- Outer, 25 kHz -----------------------------------------------------------
vph1o  ph1o_s 0 pulse({vdd} 0 {tchop+20u+30n} 2n 2n {20u+20n} 40u)
vph2o  ph2o_s 0 pulse(0 {vdd} {tchop+20u+52n} 2n 2n {20u-24n} 40u)

* ---- Source impedance ----------------------------------------------------------
rph1i  ph1i_s ph1i 200
rph2i  ph2i_s ph2i 200
rph1o  ph1o_s ph1o 200
rph2o  ph2o_s ph2o 200
