# cal: clock counted twice through an adc_bridge window

- Seen: tests/cases/cosim_smoke.sp, plain ngspice, tt, with the input bridge at
  in_low = 0.4 vddd and in_high = 0.6 vddd. The first strobe rose at 43.5 us and
  done at 54.5 us, one cycle early.
- Cause: between in_low and in_high the bridge outputs x, and Icarus takes 0-x
  and x-1 as two rising edges. The wait counter advanced twice whenever a time
  step fell inside the 0.2 ns window of a 1 ns clock edge, so whether it happens
  depends on each bench's time steps.
- Fix: one threshold (in_low = in_high = vddd/2), so the bridge never outputs x.
  The smoke test checks the first strobe at 44.5 us within 0.1 us.
