# X loop margin lost to the mirror and to the X-node load

Seen: loop bench, tt: 35 deg on each X loop and 6 to 21 deg with both driven
together, against the 50 deg row.

Cause: the feedback of each X loop runs through the mirror. With degeneration
the diode node is 1/gm + R, about 28 kohm, on 1.2 pF: a 5 MHz pole under a
6 MHz unity gain. In common mode the loop is a plain Miller two-stage whose
unity gain, gm/Cc with 2 pF, was near 24 MHz, above the X node's own pole (the
pair's gate-to-well capacitance loads X once the wells are on vdd).

Fix: 2 pF across each degeneration resistor (full degeneration at 10 kHz, back
to 1/gm above 4 MHz), Cc 5 pF with 2.5 kohm in series. Loop bench, tt, -40 and
125 C: X loops 72 to 80 deg, CM loop 68 deg.
