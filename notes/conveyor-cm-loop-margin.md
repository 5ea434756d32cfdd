# X loops in common mode: 16 deg once the gate load was kept

Seen: loop bench with double injection at the X gates (load kept), tree of
commit 8c8692b (30 uA tails, 400u/2u pairs), 2026-12-24. Common-mode X
loops, worse side: 16.2 deg at 15.7 MHz (fast, -40 C), 19.5 (tt, -40),
22.1 (slow, -40), 20.7, 23.1 and 25.3 at 125 C; crossovers 13.8-15.7 MHz.
The closed loop from the sensor's common mode to xp peaked by 9.9 dB at
16.6 MHz (fast, -40 C) and 8.5 dB (tt, -40 C). The differential loops had
66-71 deg at 2.5-3.2 MHz. The old 1 GH / 1 F break drops the pair's gate
from X: it read 63 and 67 deg at tt (-40, 125 C) on commit 0aca816.

Cause: in common mode Ri carries nothing, so X is a second high-impedance
node after n1. The 2.5 pF / 7.5 kohm Miller capacitor did not split the
poles: n1 carries about 3 pF (the X device's and the Z copy's gates) and X
the pair's 1.65 pF gate, both near Cc, and 7.5 kohm against n1's
capacitance puts a pole near 7 MHz, below the crossover.

Options weighed (scratch copies of the loop deck, fast, -40 C; worse side;
the differential crossover was 3.15 MHz):
- Capacitor alone from the Ri midpoint to vss, 40 pF: 28.5 deg at 5.1 MHz.
- Series RC there: 2 kohm and 5 pF 28.3 deg; 3 kohm and 10 pF 39.0 deg.
- Larger Miller capacitor, 4.9 pF with 5 kohm: 54.3 deg, differential
  crossover 2.28 MHz (-28%). 3.6 pF with the 3 kohm / 10 pF midpoint RC:
  50.8 deg at 2.66 MHz.
- Lower common-mode gain of the first stage: each conveyor's pair sees its
  own X gate alone, so nothing in the first stage tells common from
  differential mode without cross-coupling the two conveyors in the core.
- Miller capacitors from the Ri midpoint (taken): the midpoint carries the X
  common mode alone. 4.5 pF with 3.0 kohm: 51.0 deg; 5.0 pF with 3.4 kohm:
  57.5 deg; 5.4 pF with 3.9 kohm: 61.0 deg at 10.2 MHz, differential
  crossover 2.65 MHz. Per picofarad this costs the differential loop half of
  what a Miller capacitor at X costs: there the stage gain near 1 doubles it.

Fix: the Miller capacitors from X to n1 are gone; Ri is two halves, each two
whole units in parallel; from the midpoint, 3.9 kohm (rppd 2u x 30u) and
5.4 pF (cap_cmim 60u x 60u) to each n1.

Result: loop bench, 2026-12-24, worse side, -40 / 125 C:
- pm_x_deg 67.9 / 71.5 (tt), 74.0 / 77.4 (slow), 61.0 / 65.1 (fast);
  common-mode crossovers 6.4-10.2 MHz; differential 74-79 deg at 2.0-2.65
  MHz (2.5-3.15 before).
- Closed loop from the sensor's common mode to xp: +0.11 dB (fast, -40 C),
  +0.03 dB (tt, -40 C).
- CMFB, tracking and CTAT loops unchanged (65-72, 80-83, 79-84 deg).

Cost:
- Area of devices: MIM +4000 um2 (2 x 3600 for 2 x 1600), rppd +5 um2
  (three more Ri units and two 2u x 30u against two 2u x 57.3u).
- Gain (gain bench): tt 25.896 / 25.885 to 25.863 / 25.851 dB, fast
  25.905 / 25.877 to 25.878 / 25.849 dB (-40 / 125 C), 0.03 dB lost to the
  slower differential loop.
- CMRR with the sensor signal (cmrr_sig, tt): no mismatch 97.68 to 96.56 dB;
  mismatch seeds 1 and 2, 99.31 / 91.15 before, 96.68 / 91.59 after
  (the draws differ between the two netlists, since devices were added).
- Power: no DC path added; the held channel's supply current in the loop
  deck's operating point (tt, 27 C) is 335.74 uA before and after.
