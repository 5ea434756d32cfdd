# Gain lost to the mirror output device

Seen: gain 25.66 dB at fast, 125 C (limit 25.5). An AC run of the held
channel (noise bench's deck, fast, 125 C) split the low-frequency gain into
its parts: Y follows the input to 1.0000, Z/X is 19.978 (Ro/Ri less 0.1%),
the demodulators pass 1.0000, but X followed Y to 0.969 only.

Cause: n1 swings with the signal (0.92 V per volt of X difference), since it
sets the X stage's current, and the mirror's output device sat at the edge of
saturation (n1 near 0.7 V, its source 0.35 V up on the degeneration): gds 18
uS, 5 uS with the degeneration, against a pair gm of 0.15 mS. The pair must
then supply that current with a difference between Y and X.

Fix: a wider mirror (lower Vdsat) and a pair with more gm. X/Y at fast,
125 C: 0.969 (30u mirror, first pairs), 0.980 (new pairs), 0.992 (60u
mirror), 0.993 (90u mirror, 30 uA tails). Gain bench with the 60u mirror:
25.85-25.89 dB at fast and slow, -40 and 125 C.
