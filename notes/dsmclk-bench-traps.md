# dsmclk bench: operating point, run time and measurement traps

Seen: dsmclk bench, tt, 2026-12-24.

- With fixed supplies the operating point failed in gmin, true gmin and
  source stepping and in the transient fallback (the bit latch, the
  comparator's latch and the level shifters). The supplies now ramp in
  0.4 us and the timeline starts at 2 us.
- `tran 0.1n` limits the step to 0.1 ns over the whole run: 127,000 points
  and 330 s of CPU at each corner. `tran 1n` gave 21,000 points and about
  100 s, with every edge still resolved by the truncation error control.
- `compose v values 1 -1 -1` reads "-1 -1" as one difference. The state
  table in dsmclk.meas is written with non-negative entries only.
- The lvldown output crosses vddd/2 before its input crosses vdd/2 on a
  rising input (-0.2 to -0.35 ns), because the NMOS turns on and the PMOS
  off well below vdd/2. The check accepts -5 to 100 ns.
