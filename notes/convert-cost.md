# The converter's benches outrun CI's budget

Seen: bench convert (channel, modulator and logic from reset, one frame of
160, 245 us) at tt on 2026-12-24 stopped at signoff's 30-minute limit on its
first run, and its second run, with the limit raised, took more than 52
CPU-minutes. The modulator-only deck of bench dsm (351 us) took about 29
CPU-minutes to reach 212.5 us, where it stopped with "timestep too small"
at node vbg.

Cause: ngspice follows every gate edge of the modulator's clock path with
15-30 ps steps, about 700 accepted points and 2,400 Newton iterations a
clock cycle in the whole chain as in the modulator alone, and each iteration
loads some 870 transistors: 4 ms an iteration in the whole chain against
1.4 ms in the modulator alone (rusage, 16 us cut decks at tt, 2026-12-25).
The channel's own benches take 0.8-1.2 CPU-seconds a simulated microsecond;
with the modulator the chain takes 13-19. The deck also ran with trtol 1,
which ngspice sets for any deck with the logic (notes/bench-xspice-trtol.md).

Measured, convert at tt cut to 20 us (supply ramp and the start of
calibration), one thread, 2026-12-25: 459 user s with trtol 1, 267 s with
trtol 7; from 20 to 40 us, 18.6 s a microsecond with trtol 7 (tt stopped
at 111.5 us after 2160 s). With trtol 1 the slow corner took 1053 s to
34.5 us, about 30 s a microsecond. The whole deck costs one to two
CPU-hours at a corner (trtol 7 to 1; the channel's decks now take 4,
notes/bench-xspice-trtol.md), against CI's 150 CPU-minutes for everything.
The one run that went through, at tt with trtol 1, took 8402 user s
(140 minutes, with other jobs on the machine) and read -0.0045%.

Profile, 2026-12-25: a 15 us cut of the convert deck at tt (supply ramp,
the modulator clocked from about 6 us), one thread, `rusage all`: 42,204
Newton iterations, 8,765 accepted and 3,495 rejected time points, 212 user
s, of which the devices' load took 85%, 4.2 ms an iteration. A clock
cycle takes about 850 accepted points, about 390 of them in the 60 ns after
each of its two edges, where the level shifter, the phases and the
comparator switch in turn. The same cut with one setting changed:

| setting | user s | accepted points | ran to 15 us |
|---|---|---|---|
| as committed (xtrtol 4, KLU, 20 ns largest step) | 212 | 8,765 | yes |
| xtrtol 7 | 185 | 7,335 | yes |
| method=trap | 175 | 6,453 | yes |
| chgtol 1e-13 | 144 | 4,870 | yes |
| chgtol 1e-13, 5 ns largest step | 38 | 1,532 | no, 6.02 us |
| chgtol 1e-12, 1e-11, or 1e-13 with xtrtol 7 | 7-16 | | no, 2.74 us |
| reltol 3e-4 | 17 | | no, 2.28 us |
| abstol 1e-10 | 208 | 8,746 | yes |
| 100 ps clock edges | 213 | 8,893 | yes |
| default solver in place of KLU | 248 | 8,765 | yes |

The whole decks with chgtol 1e-13 stopped at 58.5 us at tt (after 672 user
s, about 11.5 s a microsecond), 3.10 us at slow and 36.5 us at fast
(notes/bench-charge-tolerance.md). None of the settings brings a frame of
160 cycles near the CPU that CI has left beside the channel's benches.

Tried outside the project's files, 2026-12-25: the modulator's clock gated
by done through the kit's latch gate (sg13g2_lgcp_1) in a copy of
tsia_adc.sp, so that the modulator idles in p2 through calibration. The
chain then cost about 3 CPU-s a microsecond before done, and the deck
stopped at 36.5 us at tt ("timestep too small" at vbg) with the modulator
idle, so the gate is no cure for the stops; not taken into the design.

Where a cycle goes, 2026-12-25: the convert deck as committed, cut to
16 us at tt, one thread, `save all` and `rusage all`: 188 user s, 46,476
Newton iterations, 9,671 accepted and 3,864 rejected points, 153.9 s of
device load (3.3 ms an iteration). From 12 to 16 us (four cycles after
reset) 3,453 accepted points, 863 a cycle: 0-30 ns after the rising clk
edge about 360 a cycle, 0-30 ns after the falling edge about 380, the
other 940 ns about 120. Taking at each point the node that moved most,
the points spread over some 30 nodes of the clock's level shifter, the
enable NANDs, p1/p2 and their complements, the bit latch, the
comparator's latch and its input pair's drains (dip and din, 65 points a
cycle, the largest) and the OTAs' folding nodes; no one node holds more
than 5% of them. ngspice's OSDI load evaluates every device at every
iteration (no bypass), so the channel's 516 transistors cost as much in
the frame as when they move. At about 20 CPU-s a cycle the frame of 160
alone costs about 53 CPU-minutes, more than the 30 that CI has left
beside the channel's benches; with the modulator idle before the frame
(3 CPU-s a microsecond, above) the deck would still cost about 57
(estimated from the two rates, not run).

Fix, partial: the phase generator lost its lag stages (-40% a microsecond);
the two benches and their rows run from benches/converter.toml outside CI
(`make converter`) and stand in signoff/pending; the OTA's loop and the
phase generator's gaps, which cost little, run in CI. Open: the modulator
decks stop on a NaN of the kit's hv PSP model or a failed Newton start at a
latch's flip, with trtol 7 or 1 (notes/psp-impact-nan.md), so neither bench
has yet run through at every corner; and a cheaper clock path.
