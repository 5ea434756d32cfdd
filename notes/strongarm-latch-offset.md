# StrongARM offset from the latch NMOS

Seen: comparator bench, tt, `--samples 6`: offset from -5.59 to +1.52 mV (sigma 2.4 mV)
with a 4u/0.45u tail and a 12u/6u input pair, against 4 mV.

Cause: the tail pulled the pair's sources to vss at once, so the pair ran at a high
overdrive and gave little gain before the latch NMOS turned on. A 10 mV gate shift on
one latch NMOS moved the offset by 3.1 mV (0.31 of the input), which with its
4u/2u area matched the input pair's own contribution.

Fix: tail 1u/2u, pair 24u/3u (same area, lower overdrive). Latch NMOS sensitivity
fell to 0.08. Worst of six samples: 2.10 mV at tt, 2.03 mV slow, 2.43 mV fast;
decision time rose from 4 to 8 ns.
