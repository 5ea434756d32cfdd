# bias: cap_cmim written as a C element

- Seen: the start-up kick written as `cku vdd vs cap_cmim ...` ran under
  signoff (its netlister prefixed the instance with X) but plain ngspice
  stopped with "unknown parameter (cap_cmim)".
- Cause: cap_cmim is a subcircuit in the kit, not a capacitor model.
- Fix: instance name xcku.
