# Chopper break-before-make of 0.13 ns

Seen: dsmclk bench, tt, slow and fast, 2026-12-24. With cha and chb each
enabled by a plain inverter on the other side's complement, the first
chopper gate left its off rail only 0.13 ns after the last one reached
its own.

Cause: the inverter switches when the complement passes vdd/2, well before
it reaches the 10% rail band, and the driver chain behind it is short.

Fix: the sense inverters pull down through a 0.5u/4u NMOS into 24 fF and
pull up through a normal PMOS, so a side is blocked at once and released
late. chop_gap 1.96, 1.96 and 2.10 ns at tt, slow and fast.
