# ngspice traps met in the benches

- `temper` is not known in `.param` expressions or `{}` source values: the
  sensor at its DC point uses B-sources, which see it.
- Every `op`, `ac` or `tran` opens a new plot, and vectors from `meas` or
  `let` in the old plot are out of reach after it. Results that must outlive
  an analysis are kept as `set` variables.
- ngspice has no two-argument min(): the worst of several figures is taken
  with `if`.
