# The converter's benches outrun CI's budget

Seen: bench convert (channel, modulator and logic from reset, one frame of
160, 245 us) at tt on 2026-12-24 stopped at signoff's 30-minute limit on its
first run, and its second run, with the limit raised, took more than 52
CPU-minutes. The modulator-only deck of bench dsm (351 us) took about 29
CPU-minutes to reach 212.5 us, where it stopped with "timestep too small"
at node vbg (notes/dsmclk-vbg-full-deck.md). The channel's own benches take
1.2 CPU-seconds a simulated microsecond; the modulator adds 6.5-10.7.

Cause: ngspice follows every gate edge of the modulator's clock path with
15-30 ps steps, about 740-920 accepted points a clock cycle
(notes/dsmclk-sim-cost.md), and each point evaluates some 880 devices in
the whole chain. A deck-level reltol of 1e-3 does not run through.

Fix, partial: the phase generator lost its lag stages (-40% a microsecond).
The two benches and their rows moved to benches/converter.toml, run by `make
converter` outside CI, and stand in signoff/pending; the OTA's loop and the
phase generator's gaps, which cost little, run in CI. Open: a modulator
deck that runs through, and a cheaper clock path.
