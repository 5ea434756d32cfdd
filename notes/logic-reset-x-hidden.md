# logic: a register left out of the reset read as known

- Seen: rtl/bench/tsia_cal_reset_tb.sv, Icarus 13, on copies of tsia_cal with
  one register removed from the asynchronous reset. With the first cut's
  nested ifs, wait_count left out gave unknown_outputs = 0: the logic simply
  started its search on the first edge. With random rst_n and recal before
  the reset, no removed register was found at all.
- Cause: Icarus takes the else branch of an if whose condition is X, so an
  unknown wait_count skipped the wait instead of spreading X to the outputs.
  And a 0 on rst_n or a 1 on recal in the random stretch before the reset set
  the registers itself, so the reset under test found them known.
- Fix: the next state of every register is one expression (ternaries and
  logic), which keeps X; before the reset, rst_n is never 0 and recal never 1.
  Each of the eight registers removed in turn now gives unknown_outputs from
  1 to 11 (tests/test_rtl.py). A register the reset leaves at a stale known
  value is the self-checking bench's to find (reset and recal cases).
