# cal: a missing or garbled Icarus image passed silently

- Seen: tests/cases/cosim_smoke.sp, plain ngspice, tt, with sim_args naming an
  absent file and then a text file. vvp printed "Unable to open input file" or a
  syntax error, d_cosim only warned "mismatched XSPICE/co-simulator input counts:
  3/0", every output stayed at 0 V and ngspice exited 0.
- Cause: d_cosim goes on with a model of no ports. On the way, a second cause:
  tests/spice.py replaces $ROOT in the deck but not in included files, and
  ngspice lowers the case of the sim_args path.
- Fix: the test renders a copy of the include with the image linked under a
  lower-case scratch path (as signoff links it into its run folders), and the
  test decks end with `quit 1` when an output never switches, so ngspice and the
  harness both fail. Whole-channel benches need a failed t_cal measure to void
  the run in the same way.
