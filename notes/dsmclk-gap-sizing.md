# Phase gap and early lead short with 2 um delay stages

Seen: dsmclk bench (waveform copy), tt, slow and fast, 2026-12-24. With
each off-sense delay a 0.5u/2u inverter into 50 fF and each lead delay a
0.5u/2u inverter into 24 fF, p2e left its off rail 2.9 ns after p1b reached
its off rail at tt (3.0 ns at slow, 2.9 ns at fast), and p1 left its on rail
1.6 ns after p1e reached off.

Cause: the delay stages set only about a third of the gap. The rest is the
gate delay of the sense NAND, the enable NOR and the drivers, and the 10%
rail threshold takes the whole edge of the loaded nets out of the gap.

Fix: 4 um channels in all four delay stages and 120 fF on the off-sense
delays. The lead delay went to 6 ns with 50 fF and was set back to 24 fF.
Bench dsmclk, 2026-12-24: non-overlap 11.6, 12.4 and 11.9 ns and early lead
3.8, 3.8 and 4.1 ns at tt, slow and fast.

The corners pair ss with -40 C and ff with 125 C, where mobility offsets the
process, so the gap barely moves between them. The same bench at ff, 3.6 V,
-40 C reads 7.5 ns (lead 2.6 ns), and at ss, 3.0 V, 125 C 19.7 ns (lead
6.1 ns), 2026-12-24.
