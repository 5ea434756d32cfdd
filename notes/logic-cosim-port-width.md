# logic: a d_cosim port wider than 32 bits hangs ngspice

- Seen: tests/cases/cosim_logic_pass.sp in plain ngspice, 2026-12-24, with
  the first tsia_logic_cosim (one 37-bit dout). The transient printed its
  initial solution and never advanced; the test timed out at 120 s. A
  pass-through image with 8 inputs ran with 11 and 32 output bits and hung
  with 33.
- Cause: the Icarus shim of d_cosim (ivlng) keeps the value of each port in
  one 32-bit VPI vector word, so a wider port is never settled.
- Fix: tsia_logic_cosim has two output ports, dout (cal to range_err,
  15 bits) and dout_result (result, 22 bits). The shim lays the ports out in
  the order declared, each MSB first, so the deck's bracketed list of 37
  nodes is the same as for one vector; cosim_logic_pass.sp checks it.
