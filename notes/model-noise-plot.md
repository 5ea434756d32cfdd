# Noise spectrum not found after two AC runs

Seen: the model bench's AC deck stopped with 'no such plot named noise1'
after the noise analysis (tt, 27 C).

Cause: ngspice numbers plots by kind in the order they are made; after two
operating points and two AC runs the noise analysis wrote noise2 (spectral
density) and noise3 (integrated), and left noise3 current.

Fix: `setplot previous` after the noise run, which is the spectral plot
whatever its number. benches/noise.meas runs one noise analysis alone, so
its `setplot noise1` holds there.
