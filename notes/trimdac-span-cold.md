# trimdac: positive span short at ss, -40 C

- Seen: dac bench, slow corner, -40 C: span_pos_mv 15.78 with a 0.26 uA unit
  (reference of 20 half-unit fingers on the 2.6 uA from the bias).
- Cause: with th low the half unit sits in xp, so the positive span is 31.25
  LSB, not 31.5, and the PTAT unit is smallest cold.
- Fix: reference of 19 fingers, unit 0.274 uA at 27 C; span_pos 16.63 mV at
  ss, -40 C. In a 6-sample mismatch run at slow the least was 16.06 mV, mostly
  from the weak-inversion core, so xm1 and xm2 were doubled in area
  (least 16.22 mV, sigma 0.28 mV). The cost is the LSB at ff, 125 C: 0.914 mV.
- Later: the unit was made flat over temperature (trimdac-ptat-step.md);
  the reference is 20 fingers on a 2.27 uA ibdac.
