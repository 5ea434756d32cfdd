# tsia review table

## 1. How to read it

Each finding of the design review (DR1 to DR6, and the second reading's
cases R2.1 to R2.3, described in `doc/design_review.rst`) is listed with the
bench or run that shows it closed, or open with its figure. All figures are
on the schematic. "Run D" is `signoff run signoff/tsia.toml` on commit
69a90cb, 2026-12-24, in a clean clone with CI's script; "blocks" and "known"
are `make blocks` and `make known` on the circuit of commit 50eb46f,
2026-12-23 (the circuit is the same in both; only bench start-up and
tolerances changed between them), whose printouts land in build/blocks/.

## 2. Findings and their closing runs

The table gives each finding's status and the figures that decide it.

| finding | bench or run | status | figures |
|---|---|---|---|
| DR1 headroom of the X stage and Z copies | gain row at -40 and 125 C, every corner (run D); conveyor_dc, every corner, -40 and 125 C (blocks) | closed over the sensor's range; open at CM 0.35 V | gain 25.66 dB worst (fast, 125 C), limit 25.5-26.5. Z/X transfer error 0.022% worst over CM 0.35-1.3 V. Least Vds - Vdsat: positive from CM 0.45 V up; at CM 0.35 V, -5.7 to -10.8 mV at -40 C and -50 to -67 mV at 125 C (X-stage device or its cascode). The sensor's CM never goes below 0.47 V. |
| DR2 DAC scale and rounding | dac, every corner, -40 and 125 C, 6 samples (blocks, and rows trim_span_up/down in run D); conveyor_offset row (run D) | closed | reach at least 16.64 mV either way (fast, -40 C); LSB 0.53-0.59 mV; half element 0.495-0.508 LSB. Calibrated conveyor offset 0.31 mV worst of 18 runs, limit 1 mV. |
| DR3 SAR deciding before the bias settles | chan at slow, 6 samples (run D); startup row (run D) | closed | calibrated offset at slow 0.31 mV worst; pre-trim window 36-44 us, done at 55.5 us; bias start-up 7.56 us worst (slow, 125 C), limit 20 us. |
| DR4 level shifters at the worst crossing | lvlup at ss, -40 C, vdd 3.6 V, vddd 1.08 V and at ff, 125 C, vdd 3.0 V, vddd 1.32 V (blocks) | closed | pull-down margin 4.43 (2 needed); delay 0.93 ns rising, 4.29 ns falling; static current 1.06 nA at the second crossing. |
| DR5 dividing by the nominal gain | chan_plus and chan_minus at tt, nominal (known) | closed | vos_res_signed +28.0 uV with +20 uV at the sensor and -13.5 uV with -20 uV: each moves by more than 20 uV from the 7.3 uV between them. |
| DR6 X-node resistance | loop, DC loop gain at 1 Hz (run D) | closed on the circuit; the model half is not built | X loop gain 75 dB or more at every corner and temperature (Rx under 0.5 ohm). |
| R2.1 trim found cold, used hot | trim_drift, every corner, 6 samples (row conveyor_offset_hot, run D) | closed, thin margin | 0.86 mV worst (slow, sample 5), limit 1 mV; 0.39 mV at tt |
| R2.2 CMRR hidden at zero signal | cmrr_sig, every corner, 6 samples (row cmrr_signal, run D) | closed, thin margin | 81.5 dB worst (fast, sample 1), limit 80 dB; 88.9 dB at tt; the first cut read 66.6 dB (tt, nominal) |
| R2.3 no check of the trim span | rows trim_span_up, trim_span_down, gain_code0, gain_code63 (run D) | closed | reach 16.64 mV up and 16.91 mV down worst (fast, -40 C), limit 16 mV; gain at code 0 and 63 25.65 dB worst (fast, 125 C) |

## 3. Other checks run

The comparator bench (6 samples, blocks) reads an offset within -2.43 to
+2.16 mV at its input (limit 4 mV) and a decision time of 8.05 ns or less
(limit 100 ns) at tt, slow and fast. Loop margins of
every feedback amplifier in the channel are rows: X loops 54.8 deg worst
(fast, -40 C), CM loop 64.6 deg, tracking loops 79.3 deg (run D).

## 4. Not run

No figure here comes from an extracted layout or from the model, neither of
which exists yet. The start-up and settling of the bias's temperature-flat
branch were checked by its own bench only. The crossings of the
specification (slow and cold, fast and hot at low supply) were run for the
level shifter, the DAC, the comparator and conveyor_dc, not for the other
blocks.
