# Z-copy tracking loops with no phase margin

Seen: loop bench, tt, -40 and 125 C, once the tracking loops were opened:
-5 deg. The loop gain was 50 dB with its first pole near 1 MHz and unity gain
near 250 MHz.

Cause: the amplifier drives the gate of a cascode whose source follows it, so
the gate is bootstrapped and the output node carries almost no capacitance.

Fix: 1 pF from each amplifier output to vss. Loop bench, tt: 80.5 deg at
-40 C and 80.9 deg at 125 C.
