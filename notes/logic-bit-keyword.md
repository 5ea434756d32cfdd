# logic: the modulator's bit cannot be a port named bit

- Seen: iverilog -g2012 on the first tsia_logic.sv, 2026-12-24: a syntax
  error at the port declaration and every later port implicit.
- Cause: bit is a data type keyword of SystemVerilog.
- Fix: the port is bit_in in tsia_logic and tsia_dec. The deck's node stays
  bit, because d_cosim maps nodes by position.
