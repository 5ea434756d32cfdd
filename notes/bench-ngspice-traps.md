# ngspice traps met in the benches

- `temper` is not known in `.param` expressions or `{}` source values: the
  sensor at its DC point uses B-sources, which see it.
- Every `op`, `ac` or `tran` opens a new plot, and vectors from `meas` or
  `let` in the old plot are out of reach after it. Results that must outlive
  an analysis are kept as `set` variables.
- ngspice has no two-argument min(): the worst of several figures is taken
  with `if`.
- `pi` is not defined in `.param` expressions in ngspice 45; the loop test
  deck defines its own 2 pi.
- A variable inside an `@device[param]` reference needs braces:
  `{$ref}[vds]` with `set ref = "@n.xconv.{$dev}.nsg13_hv_pmos"`.
