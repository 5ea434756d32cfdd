# Converter model: long records

Generated file: each section is written by `model/dsm_records.py` (the make
targets `dsm-inl`, `dsm-noise` and `dsm-temp`, outside CI) and replaced when
its target runs again; do not edit by hand. The model is
`model/dsm_model.py`; its plots are drawn by `doc/dsm_plots.py` from the
records' files in build/dsm. Each section names the command, date and commit
of its run and the block runs it read, and lists what failed.

<!-- dsm-inl begin -->
## 1. INL over 2,000 input levels

Run: `make dsm-inl`, which ran `python3 model/dsm_records.py inl build/dsm doc/dsm_records.md`, on 2026-12-25 08:22 UTC, commit 52c9726. Block runs read: `build/dsm/dsmota_tt` (2026-12-25 08:00 UTC), `build/dsm/dsmota_slow` (2026-12-25 08:01 UTC), `build/dsm/dsmota_fast` (2026-12-25 08:01 UTC), `build/dsm/comparator_tt` (2026-12-25 08:01 UTC).

2,000 channel outputs x evenly from 0.80 to 1.52 V (u = x Cs1/(Cr1 vbg) = 0.4167 to 0.7917), one noise-free frame each, at each N. The OTA's gain at rest and with its outputs apart and its loop's unity-gain frequency come from dsmota at the corner and temperature; the comparator's offset is the worst of its six mismatch samples at tt (-2.100 mV; the six: -2.100, -1.113, -1.738, +2.065, +0.483, -0.298 mV), used at every corner; capacitors at their unit counts with no mismatch.

INL is the largest distance of mu = result/(N(N-1)/2) from its least-squares line over the levels, in LSB of the result (1/(N(N-1)/2)) and in ppm of full scale; it is the quantization's. INL res and the gain and offset are those of mu with the residue 4 v2[N] added (as benches/dsm.py adds it), which takes the quantization out and leaves the loop's own error; error is the largest |mu_res - u|, the figure of the row adc_loop (benches/converter.toml). Flagged counts the levels whose frame the decimator would end with range_err.

| corner | temp (C) | N | INL (LSB) | INL (ppm) | INL res (ppm) | gain (ppm) | offset (ppm) | error (ppm) | flagged | longest run |
|---|---|---|---|---|---|---|---|---|---|---|
| ideal |  | 160 | 1.517 | 119.24 | 0.000 | 0.00 | 0.00 | 0.00 | 0 | 8 |
| ideal |  | 640 | 1.086 | 5.31 | 0.000 | 0.00 | 0.00 | 0.00 | 0 | 8 |
| ideal |  | 2560 | 1.579 | 0.48 | 0.000 | 0.00 | 0.00 | 0.00 | 0 | 8 |
| tt | -40 | 160 | 1.641 | 129.00 | 0.813 | -30.15 | 8.36 | 16.28 | 0 | 8 |
| tt | -40 | 640 | 1.582 | 7.74 | 0.768 | -30.06 | 8.36 | 16.17 | 0 | 8 |
| tt | -40 | 2560 | 3.573 | 1.09 | 0.744 | -30.04 | 8.36 | 16.16 | 0 | 8 |
| tt | 27 | 160 | 1.654 | 130.07 | 0.707 | -28.50 | 7.68 | 15.55 | 0 | 8 |
| tt | 27 | 640 | 1.495 | 7.31 | 0.677 | -28.39 | 7.66 | 15.47 | 0 | 8 |
| tt | 27 | 2560 | 3.479 | 1.06 | 0.656 | -28.36 | 7.66 | 15.43 | 0 | 8 |
| tt | 125 | 160 | 1.627 | 127.90 | 0.716 | -30.32 | 7.97 | 16.72 | 0 | 8 |
| tt | 125 | 640 | 1.385 | 6.77 | 0.674 | -30.18 | 7.94 | 16.60 | 0 | 8 |
| tt | 125 | 2560 | 3.702 | 1.13 | 0.657 | -30.14 | 7.93 | 16.57 | 0 | 8 |
| slow | -40 | 160 | 1.741 | 136.90 | 0.592 | -26.28 | 6.81 | 14.56 | 0 | 8 |
| slow | -40 | 640 | 1.577 | 7.71 | 0.570 | -26.15 | 6.78 | 14.46 | 0 | 8 |
| slow | -40 | 2560 | 3.158 | 0.96 | 0.547 | -26.11 | 6.77 | 14.44 | 0 | 8 |
| slow | 27 | 160 | 1.413 | 111.11 | 0.592 | -26.43 | 6.84 | 14.65 | 0 | 8 |
| slow | 27 | 640 | 1.823 | 8.92 | 0.575 | -26.30 | 6.81 | 14.56 | 0 | 8 |
| slow | 27 | 2560 | 3.196 | 0.98 | 0.552 | -26.26 | 6.80 | 14.53 | 0 | 8 |
| slow | 125 | 160 | 1.529 | 120.24 | 1.045 | -35.83 | 10.31 | 19.06 | 0 | 8 |
| slow | 125 | 640 | 2.045 | 10.00 | 1.012 | -35.78 | 10.33 | 18.95 | 0 | 8 |
| slow | 125 | 2560 | 4.597 | 1.40 | 0.957 | -35.76 | 10.34 | 18.93 | 0 | 8 |
| fast | -40 | 160 | 1.511 | 118.76 | 1.316 | -39.97 | 12.18 | 20.73 | 0 | 8 |
| fast | -40 | 640 | 2.123 | 10.38 | 1.263 | -39.99 | 12.25 | 20.63 | 0 | 8 |
| fast | -40 | 2560 | 4.923 | 1.50 | 1.203 | -39.99 | 12.26 | 20.60 | 0 | 8 |
| fast | 27 | 160 | 1.531 | 120.39 | 1.150 | -36.74 | 10.92 | 19.27 | 0 | 8 |
| fast | 27 | 640 | 1.822 | 8.91 | 1.120 | -36.73 | 10.96 | 19.18 | 0 | 8 |
| fast | 27 | 2560 | 4.183 | 1.28 | 1.063 | -36.72 | 10.97 | 19.12 | 0 | 8 |
| fast | 125 | 160 | 1.531 | 120.36 | 0.945 | -34.90 | 9.72 | 18.81 | 0 | 8 |
| fast | 125 | 640 | 1.747 | 8.54 | 0.907 | -34.80 | 9.72 | 18.70 | 0 | 8 |
| fast | 125 | 2560 | 3.876 | 1.18 | 0.881 | -34.78 | 9.72 | 18.67 | 0 | 8 |

Worst error with the residue: 20.73 ppm of full scale (fast, -40 C, N = 160); worst INL with the residue 1.316 ppm. Gain, offset and INL with the residue are the OTA's leak, 2 u c/A of u with c between Cs1/Ci1 and (Cs1 + Cr1 + Cp1)/Ci1 and 1/A rising with the output's swing; the INL of the result beyond it is its quantization. The comparator's offset moves the result by -4 vos/S2 counts (S2 = 0.96 V) and not mu with the residue.

![INL](dsm_inl.png)

Failures: none.
<!-- dsm-inl end -->

<!-- dsm-noise begin -->
## 2. Conversion noise against N at 125 C

Run: `make dsm-noise`, which ran `python3 model/dsm_records.py noise build/dsm doc/dsm_records.md`, on 2026-12-25 08:07 UTC, commit bb7a4d1. Block runs read: `build/dsm/dsmota_tt` (2026-12-25 08:00 UTC), `build/dsm/comparator_tt` (2026-12-25 08:01 UTC).

The model at tt and 125 C (dsmota at 125 C, the comparator's worst sample) with its seeded kT/C noise (numpy default_rng([20261225, N])): 11 levels from 0.80 to 1.52 V, 300 frames each. rms result is the standard deviation of the result over the frames of one level (in counts of the result), squared, averaged over the levels and rooted; rms mu the same in ppm of full scale, rms mu res that of mu with the residue (no quantization), kT/C predicted the first integrator's sampled noise through the weights N - 1 - m (model/dsm_model.py kt_c_sigma_mu). LSB is 1/(N(N-1)/2). The temperature column refers rms mu to the sensor at 125 C through the nominal gain of 20 (dT = T dmu/mu). N = 160, 640 and 2560 are the logic's frames; the others are the model's alone.

| N | rms result (LSB) | rms mu (ppm) | rms mu res (ppm) | kT/C predicted (ppm) | LSB (ppm) | rms against the noise-free frame (ppm) | rms at the sensor (mK) | flagged |
|---|---|---|---|---|---|---|---|---|
| 40 | 0.202 | 258.71 | 39.34 | 40.62 | 1282.05 | 322.64 | 138.60 | 0 |
| 80 | 0.295 | 93.29 | 27.74 | 28.63 | 316.46 | 100.53 | 49.98 | 0 |
| 160 (logic) | 0.656 | 51.56 | 19.90 | 20.21 | 78.62 | 66.16 | 27.62 | 0 |
| 320 | 0.899 | 17.62 | 14.46 | 14.28 | 19.59 | 19.12 | 9.44 | 0 |
| 640 (logic) | 2.099 | 10.26 | 9.89 | 10.09 | 4.89 | 10.56 | 5.50 | 0 |
| 1280 | 5.873 | 7.17 | 7.16 | 7.14 | 1.22 | 7.23 | 3.84 | 0 |
| 2560 (logic) | 16.223 | 4.95 | 4.94 | 5.05 | 0.31 | 4.96 | 2.65 | 0 |

rms mu with the residue follows the kT/C prediction within 3% at every N and falls as 1/sqrt(N), from 39.3 ppm at N = 40 to 4.9 ppm at N = 2560; one LSB falls as 2/N^2. The result itself moves by 0.20, 0.29, 0.66, 0.90, 2.10, 5.87, 16.22 counts rms at N = 40, 80, 160, 320, 640, 1280, 2560. The noise exceeds the quantization's own rms (LSB/sqrt(12)) from N = 320 on; below, a frame's reading is set by its quantization, which the noise partly dithers.

![noise](dsm_noise.png)

Failures: none.
<!-- dsm-noise end -->

<!-- dsm-temp begin -->
## 3. Temperature read after a one-point trim at 27 C

Run: `make dsm-temp DSM_GAIN_CORNERS='tt slow fast'`, which ran `python3 model/dsm_records.py temp build/dsm doc/dsm_records.md`, on 2026-12-25 08:07 UTC, commit bb7a4d1. Block runs read: `build/dsm/gain_tt` (2026-12-25 08:02 UTC), `build/dsm/gain_slow` (2026-12-25 08:03 UTC), `build/dsm/gain_fast` (2026-12-25 08:05 UTC), `build/dsm/dsmota_tt` (2026-12-25 08:00 UTC), `build/dsm/dsmota_slow` (2026-12-25 08:01 UTC), `build/dsm/dsmota_fast` (2026-12-25 08:01 UTC), `build/dsm/comparator_tt` (2026-12-25 08:01 UTC).

The sensor's dVbe = ln(8) kT/q (benches/sensor.inc) times the channel's chopped gain read by benches/gain.sp at each temperature (signoff sim signoff/tsia.toml gain --at temp=-40,0,27,60,90,125) is the converter's input; the model converts it with the OTA's figures of dsmota at that corner and temperature, the comparator's worst sample and seeded kT/C noise. vbg is the benches' ideal 1.2 V: its drift is not in this record. The trim scales the reading so that the noise-free frame at 27 C reads 27 C: T = mu (300.15 K / mu(27 C)). Raw is the reading with the nominal gain of 20 and no trim (benches/convert.meas's temp_read_c). The error after trim splits into the channel's gain drift T (G(T)/G(27) - 1), the converter's own error (leak, with the residue) and the quantization of the frame, each against its value at 27 C, beside the rms of one frame's kT/C noise (400 seeded frames); the dominant one is the largest of the four.

| corner | N | temp (C) | x (V) | mu | raw read (C) | error after trim (K) | channel gain (K) | converter (K) | quantization (K) | noise rms (K) | dominant |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 160 | -40 | 0.82065 | 0.427358 | -44.198 | -0.0954 | -0.0725 | +0.00053 | -0.0235 | 0.0300 | channel gain |
| tt | 160 | 0 | 0.96182 | 0.500943 | -4.776 | +0.0332 | +0.0220 | +0.00027 | +0.0109 | 0.0144 | channel gain |
| tt | 160 | 27 | 1.05681 | 0.550393 | 21.716 | +0.0000 | +0.0000 | +0.00000 | +0.0000 | 0.0164 | kT/C noise (rms) |
| tt | 160 | 60 | 1.17288 | 0.610928 | 54.147 | +0.0118 | -0.0345 | -0.00045 | +0.0468 | 0.0389 | quantization |
| tt | 160 | 90 | 1.27804 | 0.665566 | 83.418 | -0.1919 | -0.1672 | -0.00104 | -0.0236 | 0.0200 | channel gain |
| tt | 160 | 125 | 1.39946 | 0.728852 | 117.323 | -0.6795 | -0.6824 | -0.00213 | +0.0050 | 0.0194 | channel gain |
| tt | 640 | -40 | 0.82065 | 0.427421 | -44.165 | -0.0710 | -0.0725 | +0.00052 | +0.0010 | 0.0045 | channel gain |
| tt | 640 | 0 | 0.96182 | 0.500939 | -4.778 | +0.0196 | +0.0220 | +0.00026 | -0.0027 | 0.0048 | channel gain |
| tt | 640 | 27 | 1.05681 | 0.550416 | 21.728 | +0.0000 | +0.0000 | +0.00000 | +0.0000 | 0.0047 | kT/C noise (rms) |
| tt | 640 | 60 | 1.17288 | 0.610867 | 54.114 | -0.0352 | -0.0345 | -0.00047 | -0.0002 | 0.0056 | channel gain |
| tt | 640 | 90 | 1.27804 | 0.665635 | 83.455 | -0.1693 | -0.1672 | -0.00106 | -0.0010 | 0.0055 | channel gain |
| tt | 640 | 125 | 1.39946 | 0.728873 | 117.334 | -0.6844 | -0.6824 | -0.00214 | +0.0001 | 0.0056 | channel gain |
| tt | 2560 | -40 | 0.82065 | 0.427419 | -44.166 | -0.0718 | -0.0725 | +0.00052 | +0.0002 | 0.0020 | channel gain |
| tt | 2560 | 0 | 0.96182 | 0.500944 | -4.776 | +0.0224 | +0.0220 | +0.00027 | +0.0001 | 0.0022 | channel gain |
| tt | 2560 | 27 | 1.05681 | 0.550416 | 21.728 | +0.0000 | +0.0000 | +0.00000 | +0.0000 | 0.0023 | kT/C noise (rms) |
| tt | 2560 | 60 | 1.17288 | 0.610867 | 54.114 | -0.0349 | -0.0345 | -0.00047 | +0.0001 | 0.0026 | channel gain |
| tt | 2560 | 90 | 1.27804 | 0.665636 | 83.456 | -0.1683 | -0.1672 | -0.00106 | -0.0001 | 0.0027 | channel gain |
| tt | 2560 | 125 | 1.39946 | 0.728872 | 117.334 | -0.6847 | -0.6824 | -0.00214 | -0.0002 | 0.0028 | channel gain |
| slow | 160 | -40 | 0.81899 | 0.426494 | -44.662 | -0.1676 | -0.1261 | +0.00054 | -0.0421 | 0.0405 | channel gain |
| slow | 160 | 0 | 0.95982 | 0.499921 | -5.324 | -0.0560 | -0.0566 | +0.00029 | +0.0003 | 0.0113 | channel gain |
| slow | 160 | 27 | 1.05492 | 0.549450 | 21.211 | +0.0000 | +0.0000 | +0.00000 | +0.0000 | 0.0125 | kT/C noise (rms) |
| slow | 160 | 60 | 1.17074 | 0.609827 | 53.557 | -0.0174 | -0.0460 | -0.00058 | +0.0292 | 0.0394 | channel gain |
| slow | 160 | 90 | 1.27572 | 0.664387 | 82.787 | -0.2129 | -0.1756 | -0.00139 | -0.0359 | 0.0173 | channel gain |
| slow | 160 | 125 | 1.39739 | 0.727752 | 116.733 | -0.5983 | -0.5588 | -0.00328 | -0.0363 | 0.0172 | channel gain |
| slow | 640 | -40 | 0.81899 | 0.426555 | -44.629 | -0.1227 | -0.1261 | +0.00053 | +0.0029 | 0.0040 | channel gain |
| slow | 640 | 0 | 0.95982 | 0.499902 | -5.334 | -0.0532 | -0.0566 | +0.00029 | +0.0031 | 0.0045 | channel gain |
| slow | 640 | 27 | 1.05492 | 0.549423 | 21.196 | +0.0000 | +0.0000 | +0.00000 | +0.0000 | 0.0050 | kT/C noise (rms) |
| slow | 640 | 60 | 1.17074 | 0.609747 | 53.514 | -0.0451 | -0.0460 | -0.00056 | +0.0015 | 0.0054 | channel gain |
| slow | 640 | 90 | 1.27572 | 0.664427 | 82.808 | -0.1733 | -0.1756 | -0.00137 | +0.0036 | 0.0055 | channel gain |
| slow | 640 | 125 | 1.39739 | 0.727792 | 116.755 | -0.5566 | -0.5588 | -0.00327 | +0.0055 | 0.0056 | channel gain |
| slow | 2560 | -40 | 0.81899 | 0.426554 | -44.629 | -0.1255 | -0.1261 | +0.00053 | +0.0001 | 0.0020 | channel gain |
| slow | 2560 | 0 | 0.95982 | 0.499901 | -5.334 | -0.0561 | -0.0566 | +0.00029 | +0.0002 | 0.0021 | channel gain |
| slow | 2560 | 27 | 1.05492 | 0.549428 | 21.199 | +0.0000 | +0.0000 | +0.00000 | +0.0000 | 0.0023 | kT/C noise (rms) |
| slow | 2560 | 60 | 1.17074 | 0.609749 | 53.515 | -0.0467 | -0.0460 | -0.00056 | -0.0001 | 0.0026 | channel gain |
| slow | 2560 | 90 | 1.27572 | 0.664426 | 82.808 | -0.1768 | -0.1756 | -0.00137 | +0.0001 | 0.0027 | channel gain |
| slow | 2560 | 125 | 1.39739 | 0.727789 | 116.753 | -0.5622 | -0.5588 | -0.00326 | -0.0001 | 0.0028 | channel gain |
| fast | 160 | -40 | 0.82204 | 0.428066 | -43.819 | -0.1090 | -0.0671 | +0.00063 | -0.0425 | 0.0364 | channel gain |
| fast | 160 | 0 | 0.96333 | 0.501730 | -4.355 | -0.0062 | -0.0063 | +0.00033 | -0.0003 | 0.0295 | kT/C noise (rms) |
| fast | 160 | 27 | 1.05858 | 0.551336 | 22.221 | +0.0000 | +0.0000 | +0.00000 | +0.0000 | 0.0170 | kT/C noise (rms) |
| fast | 160 | 60 | 1.17460 | 0.611792 | 54.610 | -0.0875 | -0.1035 | -0.00049 | +0.0165 | 0.0279 | channel gain |
| fast | 160 | 90 | 1.27957 | 0.666352 | 83.840 | -0.3849 | -0.3385 | -0.00112 | -0.0454 | 0.0306 | channel gain |
| fast | 160 | 125 | 1.39911 | 0.728616 | 117.197 | -1.4881 | -1.4459 | -0.00220 | -0.0401 | 0.0219 | channel gain |
| fast | 640 | -40 | 0.82204 | 0.428145 | -43.777 | -0.0656 | -0.0671 | +0.00065 | +0.0008 | 0.0042 | channel gain |
| fast | 640 | 0 | 0.96333 | 0.501726 | -4.357 | -0.0073 | -0.0063 | +0.00032 | -0.0013 | 0.0045 | channel gain |
| fast | 640 | 27 | 1.05858 | 0.551335 | 22.221 | +0.0000 | +0.0000 | +0.00000 | +0.0000 | 0.0048 | kT/C noise (rms) |
| fast | 640 | 60 | 1.17460 | 0.611757 | 54.591 | -0.1062 | -0.1035 | -0.00052 | -0.0021 | 0.0056 | channel gain |
| fast | 640 | 90 | 1.27957 | 0.666432 | 83.882 | -0.3406 | -0.3385 | -0.00113 | -0.0010 | 0.0054 | channel gain |
| fast | 640 | 125 | 1.39911 | 0.728687 | 117.235 | -1.4484 | -1.4459 | -0.00216 | -0.0004 | 0.0056 | channel gain |
| fast | 2560 | -40 | 0.82204 | 0.428142 | -43.778 | -0.0664 | -0.0671 | +0.00064 | +0.0000 | 0.0020 | channel gain |
| fast | 2560 | 0 | 0.96333 | 0.501728 | -4.356 | -0.0058 | -0.0063 | +0.00032 | +0.0002 | 0.0021 | channel gain |
| fast | 2560 | 27 | 1.05858 | 0.551334 | 22.220 | +0.0000 | +0.0000 | +0.00000 | +0.0000 | 0.0023 | kT/C noise (rms) |
| fast | 2560 | 60 | 1.17460 | 0.611759 | 54.592 | -0.1041 | -0.1035 | -0.00054 | -0.0000 | 0.0025 | channel gain |
| fast | 2560 | 90 | 1.27957 | 0.666432 | 83.882 | -0.3396 | -0.3385 | -0.00116 | +0.0000 | 0.0026 | channel gain |
| fast | 2560 | 125 | 1.39911 | 0.728686 | 117.234 | -1.4480 | -1.4459 | -0.00216 | +0.0000 | 0.0028 | channel gain |

Dominant source by temperature (N = 160, 640, 2560 where they differ):

- tt: -40 C channel gain; 0 C channel gain; 27 C kT/C noise (rms); 60 C quantization, channel gain, channel gain; 90 C channel gain; 125 C channel gain.
- slow: -40 C channel gain; 0 C channel gain; 27 C kT/C noise (rms); 60 C channel gain; 90 C channel gain; 125 C channel gain.
- fast: -40 C channel gain; 0 C kT/C noise (rms), channel gain, channel gain; 27 C kT/C noise (rms); 60 C channel gain; 90 C channel gain; 125 C channel gain.

Largest error after trim: -1.488 K (fast, N = 160, 125 C), where channel gain dominates.

![temperature read](dsm_temp.png)

Failures: none.
<!-- dsm-temp end -->
