# cal: comparisons in ngspice let statements

- Seen: tests/cases/cosim_smoke.sp, plain ngspice, tt. `let high = v(strobe) >
  vhalf` left high equal to v(strobe), wrote a file named "vhalf" and counted no
  strobe pulse. `max(high)` failed with "the user-defined function max has 2
  args".
- Cause: in let, ngspice reads > and < as redirections. The kit's model files
  define a two-argument .func max, which hides the vector function.
- Fix: comparisons in let are written gt and lt (if accepts either), and vector
  extremes use vecmax and vecmin.
