# OTA of the modulator: design and figures

## 1. Design

`dsmota` (ip/dsmota.sp) is a folded cascode with an NMOS input pair. The pair
(40u/1u, 6 uA a side, 130 uS) sits near weak inversion, so its gm follows the
PTAT bias and holds from -40 to 125 C. PMOS sources of 9.7 uA feed the folds,
4 uA goes on through L 1 um PMOS cascodes to the outputs and L 2 um NMOS
cascodes into sinks at the density of the ib diode. Each cascode gate is a
quarter-current replica of its cascode on top of 0.35 V across an rppd, so
the device under the cascode keeps a PTAT Vds near 0.35 V. The outputs keep
A0 above 89 dB with each output 0.6 V either side of vcm at every corner.

The common mode is held by a switched-capacitor CMFB on the sinks' gate cmc:
cc (100 fF) from each output to cmc, and cs (50 fF) that takes vcm - v(ib) in
p1 and lies across cc in p2. It draws no DC current from vcm.

The ports are those of the block table. Note that outp - outn rises with
inp - inn, so the integrator's capacitors run from outp to inn and from outn
to inp.

## 2. Figures

The table below gives benches/dsmota.sp on the schematic (signoff sim, one
thread, 2026-12-24), with the first integrator's load, the CMFB held in p2
and 2 kohm switches. A0 swing is the worse of the two ends with the outputs
1.2 V apart (each output at vcm +- 0.6 V). Current is from vdd plus the
current into ib.

| corner | temp (C) | A0 (dB) | A0 swing (dB) | margin (deg) | unity (MHz) | CMFB margin (deg) | current (uA) |
|---|---|---|---|---|---|---|---|
| tt   | 27  | 96.6 | 93.7 | 91.7 | 13.3 | 89.9 | 27.4 |
| tt   | -40 | 96.5 | 93.0 | 91.4 | 13.0 | 89.7 | 21.2 |
| tt   | 125 | 95.8 | 93.3 | 91.7 | 13.2 | 89.9 | 36.5 |
| slow | -40 | 96.8 | 94.7 | 92.0 | 11.7 | 89.9 | 21.1 |
| slow | 125 | 95.6 | 91.3 | 92.3 | 11.9 | 90.0 | 36.4 |
| fast | -40 | 95.7 | 89.9 | 90.7 | 14.4 | 89.6 | 21.3 |
| fast | 125 | 95.3 | 91.7 | 90.9 | 14.6 | 89.7 | 36.6 |

The 2 kohm switch resistances put a zero in the feedback near 60 MHz. With
them at 1 ohm the differential margin is 84.2, 84.7 and 83.7 deg at tt, slow
and fast, the unity-gain frequency 13.0, 11.5 and 14.3 MHz.

The CMFB margin is the return ratio of the sinks, read from their gm and an
injection into their drains; the CMFB loop is internal to the cell and has no
point where a series source could open it. The servo that sets cmc for the
operating point is below 1e-3 of cc's path above 10 Hz.

One run takes 1.7 s of CPU in ngspice (3.7 s with signoff).

## 3. Clocked integrator

benches/dsmota_tran.sp runs the first integrator on kit switches at 1 MHz from
a 10 us supply ramp, with 130 mV differential steps up and back each p2. The
table below gives its figures (40 us, 2026-12-24).

| corner | CM at end of p1 (mV) | CM at end of p2 (mV) | CM within 10 mV from (us) | settling to 0.1% (ns) | CPU (s) |
|---|---|---|---|---|---|
| tt   | +0.3 | -7.7 | 34 | 75 | 38 |
| slow | -1.0 | -6.6 | 33 | 86 | 43 |
| fast | +3.0 | -8.0 | 35 | 67 | 38 |

Settling counts from p2 rising; p2 lasts 490 ns. The slow approach of the
common mode comes from vcm's 1 Mohm source (notes/dsmota-cmfb-injection.md).
