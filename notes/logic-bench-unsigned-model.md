# logic: the bench's loop model went unsigned

- Seen: rtl_bench, Icarus 13, 2026-12-24, first run of the decimator cases.
  The identity failed on every valid frame with V2[N] near 2^63, although
  the cycle model and the logic agreed on every result.
- Cause: the model's bit y is a 1-bit logic, an unsigned operand. In
  `v2 + v1 / 2 - 2 * q * y` it made the whole expression unsigned, and
  v1 / 2 of a negative v1 became an unsigned division.
- Fix: the bit is copied into a longint before it enters the state
  equations. The identity then held exactly in every frame.
