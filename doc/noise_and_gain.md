# tsia noise and gain breakdown

## 1. Method

The noise figures below come from the noise bench's own deck (choppers held,
sensor's 1 kohm a leg, 125 C) with `.noise` swept from 10 Hz to 10 MHz and
ngspice's per-device output noise summed by branch, then referred to the
input through the bench's gain. The white floor is read at 316 kHz, where the
spectrum is flattest (26.53 nV/rtHz at 500 kHz against 26.54 at 316 kHz at
slow). The gain parts come from an AC run of the same held channel at 10 Hz.
The grouping script was a scratch tool and is not committed; the runs were
made on the schematic at the commits named, 2026-12-24.

## 2. Noise by branch, fast corner, 125 C

The table gives each branch's share, referred to the input, before the
repairs (commit ad9c6b4) and after them (commit 682b5b3, `--schematic`).

| branch | 10 kHz before | floor before | 10 kHz after | floor after |
|---|---|---|---|---|
| input pairs (4 devices) | 24.4 | 21.9 | 18.1 | 15.5 |
| X-stage and Z-copy NMOS | 17.0 | 9.0 | 16.7 | 8.8 |
| X-stage and Z-copy PMOS sources | 13.8 | 6.5 | 13.6 | 6.4 |
| mirror degeneration resistors | 10.9 | 10.7 | 7.1 | 6.8 |
| mirror devices | 10.3 | 5.3 | 4.6 | 2.8 |
| Ri | 7.3 | 7.1 | 7.2 | 7.1 |
| sensor, 2 x 1 kohm | 6.6 | 6.6 | 6.6 | 6.6 |
| bias | 5.6 | 5.6 | 1.0 | 2.7 |
| chopper switches | 3.1 | 3.1 | 3.1 | 3.1 |
| total (nV/rtHz) | 38.2 | 29.8 | 31.4 | 23.1 |

The pairs were in moderate inversion (gm/Id 8.8 /V at 17 uA); at W/L 200 and
the same gate area they reach 14 /V, and 30 uA tails add the rest. The 16
kohm degeneration keeps the drop of the 20 kohm one at 25% more current.
The X-stage and Z-copy devices come next: their noise current reaches the
input through Ri/2, and their Vov is set by headroom (DR1), so they stay.

## 3. Floor at every corner, 125 C

The white floor after the repairs is given for each corner, on the
schematic and on the extracted core (noise deck as above, commit 682b5b3).

| corner | floor, schematic | 10 kHz, extracted core | floor, extracted core |
|---|---|---|---|
| tt | 24.2 | 32.8 | 24.3 |
| slow | 25.4 | 34.3 | 25.6 |
| fast | 23.1 | 31.4 | 23.1 |

The aim was 26 nV/rtHz at most. Three attempts are recorded in
notes/core-noise-floor.md.

## 4. Gain

The held channel's low-frequency gain splits into the parts below (fast,
125 C). X following Y was the main loss: the mirror's output device sat at
the edge of saturation while n1 swings with the signal.

| part | before (ad9c6b4) | after (682b5b3) |
|---|---|---|
| Y over the sensor | 1.0000 | 1.0000 |
| X over Y | 0.969 | 0.993 |
| Z over X (Ro/Ri = 20) | 19.978 | 19.977 |
| output over Z | 1.0000 | 1.0000 |
| sensor to output | 19.36 (25.74 dB) | 19.67 (25.88 dB) |

The chopped gain (gain bench, fast, 125 C) moved from 25.66 dB to 25.85 dB
on the schematic; chopped settling at the inner edges costs about 0.03 dB
more since the common-mode damping slowed the differential X loop by 16%.
See notes/core-gain-mirror.md and notes/conveyor-cm-loop-margin.md.
