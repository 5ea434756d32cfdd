# Zero-correction code of the trim

Seen: the first model runs (tt and slow, 27 C and -40 C) printed equal spans
each way (17.9 mV at tt) and a pre-trim conveyor offset of -0.142 mV, where
the DAC bench's comment gives a smaller positive span (31.25 LSB).

Cause: the model took code 31.5 as the code of zero correction. With th
low the half unit sits in xp, so the DAC's differential current is
(code - 31.25) units, and the correction at code 32 is -0.75 LSB, not -0.5.

Fix: zero correction at 31.25 (half step +0.5 LSB with th high). Spans
31.25 and 31.75 LSB; the pre-trim offset at tt, 27 C moves from -0.142 mV
to near zero, and the search still rounds (tests/test_model.py).
