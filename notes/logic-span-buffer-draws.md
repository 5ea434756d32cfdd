# logic: a buffer on span_err moved every mismatch sample

- Seen: chan, tt, `--samples 3`, with span_err brought out of
  benches/cal_cosim.inc through an eleventh sg13g2_buf_1. vos_pre_mv read
  0.448 / 1.151 / 0.342 mV against 0.823 / 1.584 / 0.706 mV before the
  change, although the pre-trim window (36-44 us) ends before the logic
  behaves any differently.
- Cause: the kit draws mismatch per device in netlist order from one seed.
  The include comes before the channel in whole.inc, so four more devices
  in it shift the draws of every device in the channel, and each sample
  becomes another circuit.
- Fix: span_err stays on its digital node (cosim_span) in the include; the
  test decks that read it add their own bridge and buffer after the include.
  With that, vos_pre_mv read 0.823 and 1.584 mV in samples 1 and 2 again.
