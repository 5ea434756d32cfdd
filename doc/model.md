# tsia error and noise model

## 1. Scope

`model/tsia_model.py` holds the channel's gain, chopped noise, residual
offset and trim as equations. It is written in numpy, and the long records
of `model/records.py` take the ripple spectrum through scipy.fft. The
model's parameters come from block runs of the cells themselves
(extracted core, the other leaves from their netlists) at the corner being
judged, Ri and both Ro halves among them, measured on the conveyor's netlist
as built; the design's ratio Ro/Ri = 20 and the chopping frequencies are
constants written in the model. The command bench
`model` (`model/bench.py`, in `signoff/tsia.toml`) runs the block decks of
`model/decks.py`, fills the model, runs the transistors' gain
(`benches/gain.sp`, its includes inlined into the bench's own deck) beside
it, and prints the figures of section 4. Rows served: `model_gain` (locked,
at most 2%), `model_chopped_gain` (the model's chopped gain within the
specification's 26 dB +-0.5 dB), `chopped_noise` and `chopped_noise_vs_floor`
(stretch).

Every run below was made on 2026-12-24 on the working tree at commit
2c613bb, extracted core, no mismatch, unless a section says otherwise. Those
runs took Ri and Ro as unit counts times one rppd unit; sections 4.1 and 5
are from 2026-12-25 runs with the network measured as built.

## 2. Equations

### 2.1 Gain

Ri (xp to xn) and the two Ro halves (zp to zcm, zn to zcm) are the values
measured on the network as built (section 3, model_r), with whatever the
conveyor's netlist holds between those nodes: the units, their contacts as
the kit's rppd model gives them, and their connections (the conveyor is a
schematic, so no wiring resistance is in it yet):

    G0 = a_xy k_zx Ro' / (Ri + 2 Rx),   Ro' = (Ro+ || 1/g_z) + (Ro- || 1/g_z)
    G  = G0 (1 - L)

a_xy is X over Y with X unloaded, Rx the X-node resistance, k_zx the Z copies'
current over the X stage's, g_z one copy's output conductance. The bench
also prints (Ro+ + Ro-)/Ri against the design's 20.

### 2.2 Chopped settling

An inner edge alone flips the sign of everything between the inner set and
the inner demodulator (Y, the X loops, the Z nodes). The flipped part settles
from -V to +V; for any linear settling the lost area is 2 V tau, where tau
is its DC group delay, cut at the next edge 5 us later. At an outer edge
(always on an inner edge) Y and Z keep their sign and only the nodes between
the sets flip (ca, cb, dp, dn), with their own tau_o. A 40 us outer period
holds six inner edges alone and two outer edges:

    L = [2 (f_i - f_o) 2 tau_i (1 - e^(-T/tau_i)) + 2 f_o 2 tau_o (1 - e^(-T/tau_o))] ,  T = 1/(2 f_i)

The sensor's 1 pF and the 2 pF loads sit outside the flipped part: they
keep their charge across an edge, so their own delay does not count, and the
AC run that gives tau leaves them out.

### 2.3 Noise folding (estimate from .noise)

Noise born in the conveyor reaches the output multiplied by both
demodulators, p = m_i m_o (+-+- then -+-+ in 5 us slots). With the held
channel's output spectrum S(f) (`.noise`, choppers held, loads on):

    S_bb = sum_k w_k S(k f_o),  w_k = |c_k|^2 + |c_-k|^2 of p,  sum w_k = 1
    e_n,chop = sqrt(S_bb) / G

c_0 = 0, so baseband flicker is gone and white noise folds to itself; the
weights sit mostly at 75 kHz (0.52) and 125 kHz (0.19). The channel is taken
as time invariant between edges, which is the estimate's assumption.

### 2.4 Residual offset

The pairs see Y; brought back to the sensor's frame by the chopping sign
p = m_i m_o (zero in the 20 ns gaps between phases, while the demodulators
are open too), its mean over an outer period is the input side of the
offset.
The demodulators add an output side of their own, read with the input sets
held:

    V_res = <p (yp - yn)> + <v_out>_dem / G

Part of the input side is the charge each sensor leg delivers per outer
period through its source resistance:

    V_sensor = -R_s f_o (Q_p - Q_n)

With one charge q per leg at each of two outer edges this is the classic
2 f_chop R_s dq; `residual_terms` splits dq into the switch charge mismatch
(2 f R_s q_inj dq_rel) and the leg skew (2 f R_s q_inj skew/t_edge). The rest
of the input side is charge that the switches move between the Y, ca and cb
nodes, which drops across the switches and never crosses R_s
(notes/model-residual-sensor-charge.md).

### 2.5 Trim

Bit k steers 2^k units into xp (output down), the half unit sits in xp with
th low and moves to xn with th high, so the correction is
-LSB (code - 31.25) + 0.5 LSB th. The search sets bits MSB first with th on
and keeps a bit while the output stays above the comparator's threshold,
which rounds: |offset + correction| <= LSB/2 with th off, inside spans of
31.25 LSB up and 31.75 LSB down; outside them the code ends at 0 or 63. A
code found at one temperature is held at another by passing it in.

## 3. Block runs

The bench writes five decks into its run folder at each corner.

| deck | circuit | gives |
|---|---|---|
| model_r | the conveyor alone, bias line on vdd and both n1 on vss (every transistor off); xn held at the sensor's CM, zcm at vdd/2 | Ri, Ro+ and Ro- from +-dVbe/2.5 kohm forced into xp, into zp and out of zn; the run fails if the mean of the two signs leaves the held node by more than 1% of the swing (a path other than the network) |
| model_dc | leaves held at phase 1, Z pair and Ro midpoint on sources (Ro carries nothing), CMFB sense at vdd/2 | X and Y and Z current at +-dVbe; Rx and k_zx from +-dVbe/Ri drawn at X; g_z from a +-0.25 V Z sweep; Z current at codes 32, 0, 63 and 32 with th |
| model_ac | leaves held, CMFB closed, wire loads, sensor 1 kohm only, no loads for AC; 2 pF loads back for .noise | tau_i = -Im H/(w Re H) at 1 kHz to the Z pair, at both signs of the sensor; tau_o from Z to the outputs; output and input spectra 10 Hz-10 MHz |
| model_inj | leaves with the drivers chopping from an operating point, sensor 1 kohm and 1 pF a leg, loads | charge from each sensor leg over one outer period and at each outer edge; mean of p (yp - yn); mean output over the period (the run's own offset) |
| model_dem | as model_inj, input sets held at phase 1, demodulators chopping | mean output: the output side alone |
| model_gain | benches/gain.sp | gain_tran_db |

## 4. Agreement at the corners

The table gives the model bench's printout at each corner (bench model,
2026-12-24; tt from `make build/model/run.done` at 27 C, slow and fast from
`signoff sim signoff/tsia.toml model --corner NAME -j 1`; the tt row of
times is from the same command at tt).

| figure | tt, 27 C | slow, -40 C | fast, 125 C |
|---|---|---|---|
| unit resistance R, ohm (Ri; Ro/2 is ten units) | 2503.2 | 2726.2 | 2298.7 |
| Rx, ohm | 1.80 | 1.62 | 5.11 |
| a_xy | 1.0001 | 1.0001 | 1.0000 |
| k_zx | 1.0000 | 1.0000 | 1.0000 |
| g_z, nS | 3.2 | 1.8 | 5.9 |
| tau_i, ns | 58.7 | 68.0 | 54.4 |
| tau_o, ns | 0.058 | 0.073 | 0.056 |
| settling loss L, % | 1.76 | 2.04 | 1.63 |
| G0 of the model, dB | 26.008 | 26.010 | 25.981 |
| held AC gain (netlist Ro), dB | 26.005 | 26.009 | 25.949 |
| gain_model_db | 25.854 | 25.831 | 25.838 |
| gain_tran_db | 25.867 | 25.846 | 25.849 |
| **gain_err_pct** (at most 2) | **0.151** | **0.166** | **0.131** |
| bench time, one thread | 2 min 50 s | 3 min 10 s | 2 min 39 s |

The model sits 0.13-0.17% below the transistors at every corner. Against
the model's own G0, the transistors lose 1.61% (tt), 1.87% (slow) and 1.51%
(fast) to chopping, where the group delay predicts 1.76, 2.04 and 1.63%: the
linear settling overstates the loss by 8-10% of itself. Large-signal and small-signal held gains part at fast
(25.981 against 25.949 dB), where the sensor's 71 mV starves one X device
(Rx 5.1 ohm); the model takes the large-signal differences, as the chopped
channel sees them.

The noise figures are estimates from .noise with the choppers held, as the
bench's printout says.

| figure | tt, 27 C | slow, -40 C | fast, 125 C |
|---|---|---|---|
| white floor (least in 100 kHz-1 MHz), nV/rtHz | 20.87 | 19.25 | 23.08 |
| held, 10 kHz, nV/rtHz | 27.84 | 25.12 | 31.39 |
| flicker corner, kHz | 14.7 | 13.3 | 16.5 |
| **noise_chop_nv** (stretch, at most 30) | **21.79** | **20.04** | **24.10** |
| **noise_chop_ratio** (stretch, at least 1) | **1.044** | **1.041** | **1.044** |

The residual offset (model, section 2.4) beside the charge run's own mean
output, both with no mismatch and the trim at mid-code:

| figure, uV | tt, 27 C | slow, -40 C | fast, 125 C |
|---|---|---|---|
| input side, mean of p (yp - yn) | 0.280 | 0.253 | 0.310 |
| of which the sensor legs' charge | -0.008 | -0.013 | -0.001 |
| output side, demodulators alone | 0.072 | 0.055 | 0.067 |
| **vos_res_model_uv** | **0.351** | **0.307** | **0.376** |
| charge run's mean output over G | 0.342 | 0.321 | 0.386 |

The held figures at fast match the noise bench (31.4 nV/rtHz at 10 kHz,
floor 23.1, doc/noise_and_gain.md). The model bench at tt at -40, 27 and
125 C (build/model/run) gave 19.04, 21.79 and 25.40 nV/rtHz chopped.

### 4.1 Gain network as built

The model_r deck reads Ri and both Ro halves at each corner; the table gives
them with the gain figures, from `signoff sim signoff/tsia.toml model
--corner NAME -j 1` on 2026-12-25 on the tree of commit 72387e4. CPU is the
user time of the whole command under `/usr/bin/time`, extraction of the core
included, on a machine shared with other runs; model_r alone took 0.22 to
0.24 s at each corner.

| figure | tt, 27 C | slow, -40 C | fast, 125 C |
|---|---|---|---|
| Ri, ohm | 2503.2 | 2726.2 | 2298.65 |
| Ro+, Ro-, ohm | 25032, 25032 | 27262, 27262 | 22986.5, 22986.5 |
| (Ro+ + Ro-)/Ri | 20.0001 | 20.0000 | 20.0000 |
| **gain_model_db** (model_chopped_gain, 25.5 to 26.5) | **25.8536** | **25.8314** | **25.8378** |
| gain_tran_db | 25.8668 | 25.8465 | 25.8497 |
| **gain_err_pct** (model_gain, at most 2) | **0.1514** | **0.1736** | **0.1371** |
| bench CPU, s | 75.3 | 85.5 | 70.5 |

The network is the design's to 3 ppm at every corner, so the model's
figures did not move: at tt, before the change (commit 8552ad0, same
command, same day) the bench printed gain_model_db 25.8536, gain_tran_db
25.8668, gain_err_pct 0.1517, noise_chop_nv 21.7849 and vos_res_model_uv
0.4056 in 80.3 CPU-seconds; after it 25.8536, 25.8668, 0.1514, 21.7848 and
0.4056.

## 5. Fault

`tests/faults/ro_count.patch` leaves out one unit of the plus Ro half. The
model bench in a patched copy of the tree (2026-12-25, the commands of
section 4.1) printed:

| figure | tt, 27 C | slow, -40 C | fast, 125 C |
|---|---|---|---|
| Ro+, ohm | 22528.8 | 24535.8 | 20687.9 |
| (Ro+ + Ro-)/Ri | 19.0001 | 19.0000 | 19.0000 |
| gain_tran_db | 25.4221 | 25.4019 | 25.4056 |
| gain_model_db (model_chopped_gain, 25.5 to 26.5) | **25.4091, missed** | **25.3870, missed** | **25.3931, missed** |
| gain_err_pct (model_gain, at most 2) | 0.1494, met | 0.1708, met | 0.1440, met |
| bench CPU, s | 75.9 | 89.9 | 69.6 |

The model reads the nine units and follows the transistors, so model_gain
holds, and its chopped gain leaves the specification's window at every
corner, which row model_chopped_gain catches. Ri, Ro-, Rx, a_xy and k_zx
did not move. The transistors' gain in the same runs (benches/gain.sp, the
gain row's deck, at each corner's own temperature) leaves the window too;
the gain row itself, at -40 and 125 C, was not run on the fault. The fault
names the model's row because its run shows the model following the
circuit. Before the network was measured, the model counted ten units a half and
stayed at 25.855 dB at tt while the transistors fell to 25.422 dB
(2026-12-24), a disagreement rather than a model that follows
(notes/model-gain-network.md).

## 6. Long records

### 6.1 Offsets from -40 to 125 C (`make model-drift`)

The model bench at tt at -40, 27 and 125 C (build/model/run) gives the
parameters; they are joined by a quadratic in temperature and evaluated in
5 C steps. chan at tt with no mismatch at the same temperatures gives the
transistors' figures (`signoff sim signoff/tsia.toml chan --corner tt
--samples 0 --at temp=-40,27,125 -j 1`, the make target's command, run on
2026-12-24 and kept as build/model/chan; 15 min on one thread).

| temperature | conveyor offset after cal, model | same, transistors (chan) | residual, model | residual, charge run's output | residual, transistors (chan) |
|---|---|---|---|---|---|
| -40 C | 0.141 mV | 0.149 mV | 0.311 uV | 0.341 uV | 0.301 uV |
| 27 C | 0.142 mV | 0.150 mV | 0.351 uV | 0.342 uV | 0.304 uV |
| 125 C | 0.141 mV | 0.149 mV | 0.337 uV | 0.373 uV | 0.319 uV |

With no mismatch the conveyor's own offset is below 0.3 uV, the search
lands on code 31 at every temperature and the code found at -40 C holds to
125 C (worst 0.142 mV over the grid). The conveyor offset after cal agrees
within 8 uV.

The model's residual stays within 0.05 uV of chan (3-16% above it) and of
the charge run's own output; all are 50 times below the 20 uV limit. The
model leaves out the trim code (mid-code in its runs, the calibrated code in
chan). The sensor legs' charge alone explains 0.15 uV from the two outer
edges, which the six inner edges alone take back to under 0.015 uV: the
offset that remains is the switches' and the demodulators'.

![drift](model_drift.png)

### 6.2 Ripple of the chopped output (`make model-ripple`)

The output over one outer period from the model at tt, 27 C (build/model/run):
the sensor's dVbe with the settling of section 2.2 after each inner edge
alone, plus the calibrated conveyor offset as G vos m_o, through the 2 pF
loads behind Ro/2 (50 ns). Mean output 1055.2 mV, the chopped gain of
section 4 times 53.8 mV (the record checks the two to 2e-5).

| conveyor offset after cal | 25 kHz | 100 kHz | 200 kHz |
|---|---|---|---|
| LSB/2 (0.284 mV) | 7.1 mV | 12.6 mV | 37 mV |
| 1 mV (the limit) | 25.0 mV | 12.6 mV | 37 mV |

The 25 kHz line is the offset's; the lines at multiples of 50 kHz are the
settling spikes, six in a period, whose missing two (at the outer edges)
put them off a 200 kHz comb.

![ripple](model_ripple.png)

### 6.3 Calibrated offset over a mismatch population (`make model-mismatch`)

The model's DC deck ran under the kit's mismatch libraries at 20 seeds
at tt at -40, 27 and 125 C, and its two chopping runs at 27 C at seeds 1-8
(build/model/mismatch, 2026-12-24; 20 min on one thread). A normal law fitted
to the three offsets of each seed jointly, the LSB's spread, and a
comparator offset of 0.8 mV (3 sigma at its own input, referred through the
held gain) give 100000 draws, each searched as in section 2.5: at 27 C, and
at -40 C with the code held to 125 C (row conveyor_offset_hot). The residual
is drawn from the normal law of the seeds' residuals.

| figure | value | limit |
|---|---|---|
| pre-trim conveyor offset, sigma (mean) at 27 C | 0.562 (0.045) mV | |
| its move from -40 to 125 C, sigma | 0.151 mV | |
| conveyor offset after cal at 27 C, 99.9% (largest) | 0.369 (0.441) mV | 1 mV |
| at 125 C with the code of -40 C, 99.9% | 0.695 mV | 1 mV |
| draws over 1 mV, either case | 0 | |
| residual of the seeds, mean (sigma), 7 seeds | 0.320 (0.074) uV | |
| charge run's mean output over G, mean (largest) | 0.339 (0.403) uV | |
| residual, 99.9% of the draws | 0.552 uV | 20 uV |
| draws over 20 uV | 0 | |

Seed 1's output-side run stopped at its operating point (timestep too small
at inp, then at a node inside the drivers with more gmin and source steps);
the record names it and leaves it out (notes/model-chop-operating-point.md).
chan's mismatch run in CI read 0.24-0.63 uV residual and 0.31 mV after cal
at worst over 6 samples, inside the drawn spreads.

![mismatch](model_mismatch.png)

## 7. What the model leaves out

- The chopping runs start from an operating point, which failed once in
  eight mismatch seeds (section 6.3).
- The residual's input and output sides come from two runs and are added;
  what the two sides do to each other is left out. The bench prints the
  charge run's own mean output as vos_res_block_uv beside vos_res_model_uv
  (within 0.015 uV at the three corners).
- Slewing at the inner edges: the linear group delay holds to 0.17% of gain
  at every corner, so slewing is small at 71 mV.
- The chopped noise takes the channel as time invariant between edges and
  the switches' noise as the held switches'; it is an estimate from .noise.
- The nodes between the input sets (ca, cb) are in the AC run's group delay
  though an inner edge does not flip them; by their size (tens of fF behind
  about 1.2 kohm) that is below 0.1 ns, 0.003% of gain.
- Wiring resistance in Ri and Ro: model_r reads what the conveyor's netlist
  holds, and the conveyor is a schematic. Once it is drawn, the
  capacitance-only extraction still keeps every resistor at its drawn value,
  so the wiring at the resistor ends stays out of the model and of the
  transistors' runs alike.
