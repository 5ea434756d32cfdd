# bias: weak DC pull-up start-up was late and not quite off

- Seen: startup bench, tt 27 C. The first start-up was an inverter (four
  0.3/50 um PMOS in series, gates at vcn, against a 0.2 uA copy of the
  reference). ibcv came up only at 8.8 us, when vdd was near 2.9 V; the
  stack's inner nodes swung to -2 V in the transient, and it drew 27 nA in
  operation.
- Cause: during the ramp vcn rises with leakage, so the pull-up was starved
  while the pull-down still conducted; a stack of near-off 50 um devices is a
  poorly conditioned high-impedance node.
- Fix: a 16 x 16 um cap_cmim kicks vs up with the ramp, xms pulls vp down,
  and a quarter copy of xm1 holds vs low once the core runs. Start-up 5.7 to
  7.6 us at every corner, injector current below 3 pA at the end.
- Limit: in a DC operating point the kick is open, so the start-up does not
  act there; the operating point found the running state at ss/-40 C/3.0 V,
  ff/125 C/3.6 V, ss/125 C and ff/-40 C, and benches that start from .op should
  still read ibcv.
