# Z-copy conductance read through the CMFB

Seen: the model's held gain came out at 20.06 dB, half of the transistors'
ratio, with a Z-copy output conductance of 39.3 uS (model bench's DC deck,
tt, 27 C, extracted core). 39.3 uS is 1/(25 kohm), the conductance of one Ro
half.

Cause: the DC deck swept the Z pair, the Ro midpoint and the CMFB sense
input together by +-0.25 V. Ro carried nothing, as meant, but the CMFB saw
its sense input move and answered through the Z sources' PMOS, whose current
change read as the copies' own conductance.

Fix: the sweep moves the Z pair and the midpoint only; the sense input stays
at vdd/2. The copy conductance reads 3.2 nS (310 Mohm), and the model's held
gain 26.008 dB against 26.005 dB from an AC run of the held channel.
