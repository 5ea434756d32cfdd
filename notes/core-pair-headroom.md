# X-side pair device in triode at 125 C

Seen: with the degenerated mirror, an operating point at tt, 125 C, input CM
0.473 V left X 15 mV below Y, and the loop bench lost its loop gain.

Cause: the mirror diode node sat at 1.01 V while the pair's common source was
at 1.12 V (wells tied to the sources): 0.1 V across the X-side device.

Fix: the pair wells go to vdd. Body effect lifts the common source to 1.75 V
at the same point, so the drain has room; at ss, -40 C, 3.0 V and CM 1.27 V the
tail still has 0.64 V.
