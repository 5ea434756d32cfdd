# trimdac: PTAT step lost the trim when the die heated

- Seen: dac bench, tt, -40 / 27 / 125 C: lsb_mv 0.535 / 0.686 / 0.908 with
  ibdac a copy of the beta multiplier. A code found at -40 C for a 5 mV
  offset (9.5 steps) subtracts 8.6 mV at 125 C and leaves -3.6 mV, against
  the specification's 1 mV for the calibrated conveyor offset.
- Cause: I*R of the beta multiplier is n*Vt*ln(8), so the unit times Ri is
  PTAT (+0.34 %/K); the threshold mismatch that the trim cancels is nearly
  flat over temperature.
- Fix: ibdac is 0.80 uA PTAT (4 fingers of the ibcv mirror) plus 1.47 uA of
  Vgs/R (xmv at 0.5 uA in weak inversion, follower xmf, xrv 1443 um of rppd),
  in the ratio that cancels the slope; the reference went from 19 to 20
  fingers. lsb_mv at -40 / 27 / 125 C, 6-sample mismatch (greatest):
  tt 0.568 / 0.572 / 0.566, slow 0.594 / 0.597 / 0.589, fast 0.540 / 0.546 /
  0.541; lsb(125 C)/lsb(-40 C) 0.996 to 1.004 in every sample, so the same
  5 mV case drifts by about 0.02 mV. Least span 16.61 mV (fast, -40 C,
  3.0 V, sample 2): the CTAT part follows Vth, about -4.5% at ff.
