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

Fix, partial: the phase generator lost its lag stages (-40% a microsecond);
the two benches and their rows run from benches/converter.toml outside CI
(`make converter`) and stand in signoff/pending; the OTA's loop and the
phase generator's gaps, which cost little, run in CI. Open: the modulator
decks stop on a NaN of the kit's hv PSP model or a failed Newton start at a
latch's flip, with trtol 7 or 1 (notes/psp-impact-nan.md), so neither bench
has yet run through at every corner; and a cheaper clock path.
