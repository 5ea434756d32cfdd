# tsia range crossings

## 1. Corners

The locked corners put the low supply with the cold slow devices and the
high supply with the hot fast ones. The crossings below put each extreme of
the supply with the other extreme of process and temperature, and the
passives against the devices. They are [[corner]] entries of
`benches/crossings.toml`, used by `make crossings` with `signoff sim` only.

| name | devices | vdd | vddd | temperature | resistors and capacitors |
|---|---|---|---|---|---|
| ss_cold_3v6 | ss | 3.6 V | 1.08 V | -40 C | wcs |
| ff_hot_3v0 | ff | 3.0 V | 1.32 V | 125 C | bcs |
| ss_bcs | ss | 3.0 V | 1.08 V | -40 C | bcs |
| ff_wcs | ff | 3.6 V | 1.32 V | 125 C | wcs |

## 2. Runs

Every figure below is from `make crossings` on commit 682b5b3, 2026-12-24,
with the extracted core and no mismatch, except where a row says otherwise.
The comparator, level-shifter and demodulator runs were made the same day on
cells unchanged since commit 679a49c. The chopdrv and func runs were made
again on commit 51fbde0 the same day, after the logic gained its end check
(done 46 cycles after reset) and the chopdrv bench came to start from a
supply ramp: only the calibration time moved (43.5 to 45.5 us), and the
chopdrv figures moved by less than 0.6 ps of skew and 0.001 ns of gap. The
printouts land in build/crossings/BENCH_CORNER.log. Benches whose rows ask
for -40 and 125 C (startup) ran at both temperatures at each crossing.

The table gives each block's shortest bench and its figures at the four
crossings. The converter's OTA and phase generator (dsmota, dsmclk) ran at the
crossings on commit 480e44a, 2026-12-25, on their schematics; the dsmota
rows ask for -40 and 125 C, so it ran at both at each crossing. The
converter's whole chain (convert) and its modulator alone (dsm) did not run
at the crossings: they run outside CI and have not gone through at slow and
fast (doc/datasheet.md, section 12.4).

| block (bench) | figure | ss_cold_3v6 | ff_hot_3v0 | ss_bcs | ff_wcs | need |
|---|---|---|---|---|---|---|
| chopdrv (chopdrv) | outer leg skew, ps | 4.6 | 12.7 | 5.9 | 10.7 | at most 20 |
| | inner leg skew, ps | 5.8 | 15.6 | 8.3 | 13.0 | at most 20 |
| | outer phase gap, ns | 21.5 | 21.5 | 21.6 | 21.4 | above 0 |
| | cal gap, ns | 0.34 | 0.30 | 0.48 | 0.19 | above 0 |
| | gate nets off their rail | 0 | 0 | 0 | 0 | 0 |
| demod (demod) | inner on-resistance, ohm | 762 | 811 | 1044 | 630 | at most 2000 |
| | outer on-resistance, ohm | 757 | 810 | 1046 | 629 | at most 2000 |
| bias (startup, 10 us ramp) | start-up, us (-40 / 125 C) | 6.1 / 6.4 | 6.7 / 7.1 | 7.5 / 7.9 | 5.5 / 5.7 | at most 20 |
| bias (startup_1ms, 1 ms ramp) | start-up from ramp start, us | 517 | 539 | 634 | 431 | starts within the ramp |
| | ibcv, uA | 7.14 | 14.47 | 8.78 | 11.79 | |
| conveyor (conveyor_dc, +-71 mV) | Z/X transfer error, % | 0.024 | 0.052 | 0.009 | 0.052 | |
| | least Vds - Vdsat, mV | -29.7 | -96.3 | -27.4 | -53.9 | see below |
| trimdac (dac) | reach up / down, mV | 18.47 / 18.76 | 16.78 / 17.05 | 18.67 / 18.97 | 16.50 / 16.76 | at least 16 |
| | LSB, mV | 0.591 | 0.537 | 0.598 | 0.528 | |
| trimdac (dac, 6 samples, -40 and 125 C) | reach up / down, mV | | | | 16.36 / 16.62 | at least 16 |
| strongarm (comparator, 6 samples) | offset at its input, mV | -2.11 to 2.06 | -2.18 to 2.16 | -1.91 to 2.03 | -2.43 to 2.16 | within 4 |
| | decision time, ns | 5.9 | 9.8 | 7.4 | 8.1 | |
| lvlup (lvlup) | pull-down margin | 4.43 | 19.3 | 6.36 | 13.5 | at least 2 |
| | delay rise / fall, ns | 0.93 / 4.29 | 0.49 / 5.26 | 0.85 / 4.83 | 0.50 / 4.39 | at most 50 |
| | static current, nA | 0.00002 | 1.06 | 0.00001 | 1.25 | |
| whole circuit (func) | gain reading the sensor, dB | 25.85 | 25.85 | 25.87 | 25.82 | 25.5 to 26.5 |
| | calibration time, us | 45.5 | 45.5 | 45.5 | 45.5 | at most 100 |
| | power, mW | 0.90 | 1.40 | 0.92 | 1.38 | 1.2 at tt only |
| converter OTA (dsmota, -40 / 125 C) | DC gain with the first integrator's load, dB | 97.21 / 96.53 | 95.31 / 94.52 | 94.73 / 94.10 | 97.45 / 96.62 | at least 86 |
| | phase margin, deg | 92.18 / 92.39 | 90.55 / 90.82 | 90.56 / 90.81 | 92.25 / 92.46 | at least 60 |
| converter phases (dsmclk) | gap between the phase families, ns | 7.10 | 9.91 | 8.20 | 9.06 | at least 5 |
| | early lead, ns | 1.53 | 2.76 | 1.97 | 2.19 | |
| | chopping break-before-make, ns | 1.62 | 2.53 | 1.75 | 2.34 | |
| | bit, decision and state errors | 0 | 0 | 0 | 0 | 0 |

## 3. Findings

Every block works at every crossing, and no figure misses a row. Three
figures are written down here because they are near an edge or outside a
plan budget.

The least Vds - Vdsat of conveyor_dc is negative at every crossing. At the
cold crossings it is the X-stage device or its Z copy (xmxnp, xmznp) by 18 to
28 mV at every input CM, with the full-scale input: these devices sit at the
edge of saturation by design (Vov near 0.11 V for headroom), and the drain
tracking amplifiers keep each copy on its X device, so the Z/X transfer stays
within 0.05%. At ff_hot_3v0 it is the minus Z copy's PMOS cascode (xmzpn) by
96 mV with Z at the top of its full-scale swing (2.21 V at 3.0 V): the
transfer error is 0.052% and the whole circuit reads 25.85 dB there, so
nothing is mended, but this is the first device to go as the swing grows.

The trim reach at ff_wcs is 16.36 mV at its least over six samples, against
16 mV.

Power at the fast crossings is 1.38 to 1.40 mW. The power row holds at the
typical corner only, where it reads below 1.2 mW (see the results table).
