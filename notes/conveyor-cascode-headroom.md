# X-stage cascode out of saturation at low input CM

Seen: conveyor_dc, tt, 125 C, CM 0.35 V with 36 mV in: the X-stage cascode was
107 mV short of saturation and the Z/X transfer 3.6% off.

Cause: with X at 0.33 V the X device (Vov 0.15 V) and its cascode did not fit.

Fix: X devices, Z copies and both cascodes at twice the W/L (Vov near 0.11 V),
and the cascode bias diode set so the drains sit near 0.2 V. At 0.45 V and
above (125 C, where the sensor's CM is 0.47 V) every device has margin; at the
0.35 V corner of the range one device is still 7 mV (-40 C) and 57 mV (125 C)
short. Moving the cascode bias trades one of these for the other.
