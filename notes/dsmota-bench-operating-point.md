# OTA bench: operating point of the floating nodes

Seen (benches/dsmota.sp, tt and slow, 2026-12-24): the summing nodes and the
CMFB gate cmc have no DC path in the cell, and four ways of giving them one
failed before the present one.

- 1e13 ohm from each output to its summing node and from a servo to cmc: at
  tt the outputs sat at 1.15 V with vcm at 1.64 V. ngspice's gmin (1e-12 S)
  at the switches' junctions outweighed 1e-13 S, so the servo lost cmc.
- An unclamped servo (gain 1e3 through 1e15 H) found a second solution with
  cmc at 1252 V, the outputs at the rail and 356 uA from vdd.
- 1e15 H across each ci (DC short, AC open) stopped the operating point at
  slow and at tt, -40 C: gmin and source stepping failed and ngspice went on
  with a transient operating point, A0 read 10 dB.
- A .nodeset of the outputs at vdd/2 stopped the AC operating point with the
  outputs driven 1.2 V apart, although `op` alone converged.

Fix: 1e10 ohm across ci (its corner with ci is 16 Hz, A0 is read across the
OTA itself), and a servo clamped by tanh to 0.3-1.3 V driving cmc through
1e15 H, which holds the output common mode within 0.1 mV of vcm and is below
1e-3 of cc's path above 10 Hz. No .nodeset. dsmota.meas fails any run whose
outputs sit more than 10 mV off vcm, which a transient operating point does.
