# tsia: thermal-sensor readout channel, IHP SG13G2

## 1. Description

tsia reads the dVbe of an on-die diode pair (42 mV at -40 C to 71 mV at
125 C) with a gain of 20. It is a current-mode instrumentation amplifier, two
second-generation current conveyors with PMOS inputs whose gain is the ratio
of rppd resistors Ro/Ri, inside nested choppers at 100 kHz (inner) and
25 kHz (outer). The conveyors' offset, their 1/f noise and the inner
switches' charge injection leave at 25 kHz and are removed by the outer
demodulator, so the residual input offset is set by the outer edges alone.
At power-up a 6-bit trim DAC, set by a SAR (`tsia_cal`) through a StrongARM
comparator, cancels the conveyor offset so that little chopping ripple
reaches the next stage.

Behind the channel sits a second-order incremental delta-sigma converter
(`tsia_adc`, section 12) on its own supply vddc. It digitises outp - outn
against a reference input vbg (1.2 V) in frames of 160, 640 or 2560 clock
cycles, and its decimator (`tsia_dec`) hands the system a 22-bit result per
frame, so the readout delivers a number, mu = result / (N (N - 1) / 2), that
reads outp - outn in units of 1.6 vbg.

The channel runs from 3.0 to 3.6 V on sg13_hv devices and the logic from
1.08 to 1.32 V on the kit's standard cells. The input choppers, both input
pairs and their mirror loads form a common-centroid core that is drawn and
extracted, and every figure of section 5 marked "extracted" was simulated on
its extracted netlist with the other blocks as schematics with estimated
wire loads.

## 2. Block diagram

```
 sensor       outer chop    inner chop    conveyor pair (CCII+ x2)              inner demod  outer demod
 dVbe(T) -1k-> NMOS +      -> NMOS +     -> Y+ [core|conveyor] X+ -Ri/2-+-Ri/2- X- [..] Y- -> TG  -> TG  -> outp
 CM Vbe  -1k-> dummies        dummies         Z+ --Ro/2--+--Ro/2-- Z-   |(RC to n1p, n1n)  100 kHz 25 kHz -> outn
              25 kHz        100 kHz          trim DAC -> X+/X-   CMFB on the Ro midpoint                2 pF each
              cal short (inp to both conveyor inputs) through its own switches
 bias (beta multiplier, PTAT for the conveyors, temperature-flat for the DAC); StrongARM on outp/outn (calibration only)
 tsia_cal (SAR, 1.2 V) -> 9 level shifters -> cal hold, strobe, half-LSB element, trim[5:0];  cmp_q -> tsia_cal
```

## 3. Ports

The analog channel `tsia` (ip/tsia.sp) has the ports below.

| port | direction | level | function |
|---|---|---|---|
| inp, inn | in | 0.47-1.3 V | sensor, through its source resistance (0.47 V: DR1) |
| outp, outn | out | vdd/2 +- 0.72 V | demodulated output, 2 pF each |
| ph1i, ph2i | in | vdd | inner chopper phases, 100 kHz |
| ph1o, ph2o | in | vdd | outer chopper phases, 25 kHz |
| cal | in | vddd | holds the choppers and shorts both conveyor inputs to inp |
| strobe | in | vddd | comparator strobe |
| th | in | vddd | half-LSB element of the trim DAC |
| t5..t0 | in | vddd | trim code |
| cmp_q | out | vddd | comparator decision, 1 when outp > outn |
| vdd, vddd, vss | supply | 3.3 V, 1.2 V, 0 V | analog, logic, ground |

The calibration logic `tsia_cal` (rtl/tsia_cal.sv) has the ports below. Its
outputs reach the channel through the kit's `sg13g2_buf_1` and the level
shifters of ip/tsia.sp (`half` drives th, `trim` drives t5..t0).

| port | direction | function |
|---|---|---|
| clk | in | 1 MHz clock |
| rst_n | in | asynchronous reset, active low |
| recal | in | synchronous restart of the calibration, sampled on clk |
| cmp_q | in | comparator decision |
| cal, strobe, half, trim[5:0] | out | to the channel, see above |
| done | out | calibration finished, chopping |
| span_err | out | offset outside the trim span (valid with done) |

## 4. Operating conditions

The figures of section 5 hold under the conditions below, which are those of
the testbenches.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| vdd | 3.0 | 3.3 | 3.6 | V |
| vddd | 1.08 | 1.2 | 1.32 | V |
| junction temperature | -40 | 27 | 125 | C |
| sensor source resistance, each leg (with 1 pF) | | 1 | | kohm |
| input common mode (sensor Vbe, 0.65 V - 1.8 mV/K (T - 27 C)) | 0.47 | 0.65 | 0.77 | V |
| input common-mode step (CMRR test) | | | 0.5 | V |
| load on each output | | 2 | | pF |
| clk | | 1 | | MHz |

The corners are tt (3.3 V, 27 C), slow (ss devices, wcs passives, 3.0 V,
-40 C, vddd 1.08 V) and fast (ff devices, bcs passives, 3.6 V, 125 C, vddd
1.32 V). Rows read "over temperature" also run at -40 and 125 C at each
corner.

## 5. Electrical characteristics

The table below gives each row of the sign-off configuration
(signoff/tsia.toml and its locked limits) with its least, typical and
greatest value over every corner, temperature and mismatch sample that the
row ran at in the sign-off run that the line above the table names. Typical
is the value at tt, or the median of the tt values where tt ran at two
temperatures or six samples. A condition that names corners without a
temperature ran each corner at its own temperature (tt 27 C, slow -40 C,
fast 125 C, section 4); "-40 and 125 C" means both temperatures at each
corner. Mismatch rows ran 6 fixed-seed samples at each corner.

Every transistor-level figure simulates the drawn core's extracted netlist
with the other blocks as schematics with estimated wire loads; signoff's own
status for these rows reads "on the schematic" because some block of the
bench is a schematic. The model's figures (gain error, chopped noise) come
from the model, and the chopped noise is an estimate from .noise. Every
phase margin comes from the loop bench, which breaks each loop by double
injection with the load at the break kept, and drives both loops of a pair
in common and in differential mode. Gain over six temperatures at each
corner is drawn in section 10 (figure 1). One row is not met: the gain's
drift from -40 to 125 C (gain_drift, at most 0.05 %), which stands in
signoff/pending (section 12.6 gives what it does to a reading).

<!-- begin: generated by doc/char_table.py -->

Generated by doc/char_table.py from the values of the CI run of commit df16727, 2026-12-25.

| Parameter | Condition | Min | Typ | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| Gain, chopped, reading the sensor (26 dB within 0.5 dB) | tt, slow, fast; -40 and 125 C | 25.84 | 25.86 | 25.88 | at least 25.5, at most 26.5 | dB | extracted core, other blocks schematic |
| Residual input offset after trim, chopped, averaged over two outer periods, worst of the mismatch run | tt, slow, fast; 6 mismatch samples | 0.2641 | 0.3165 | 0.6276 | at most 20 | uV | extracted core, other blocks schematic |
| Conveyor input offset with the choppers held, after calibration, worst of the mismatch run | tt, slow, fast; 6 mismatch samples | 0.02145 | 0.1132 | 0.315 | at most 1 | mV | extracted core, other blocks schematic |
| Conveyor input offset with the choppers held, before trim (reported beside the calibrated figure) | tt, slow, fast; 6 mismatch samples | 0.01424 | 0.7641 | 1.584 | none | mV | extracted core, other blocks schematic |
| Calibration completes after reset, whole circuit with its logic | tt, slow, fast; 6 mismatch samples | 45.5 | 45.5 | 45.5 | at most 100 | us | extracted core, other blocks schematic |
| CMRR under mismatch, 0.5 V common-mode step in transient, averaged over two outer periods | tt, slow, fast; 6 mismatch samples | 133.7 | 146.7 | 165.4 | at least 80 | dB | extracted core, other blocks schematic |
| White input noise at 10 kHz and 125 C with the sensor's source resistance, .noise, choppers held | tt, slow, fast; 125 C | 31.39 | 32.82 | 34.3 | at most 45 | nV/rtHz | extracted core, other blocks schematic |
| Power from both supplies while chopping | tt | 1.109 | 1.109 | 1.109 | at most 1.2 | mW | extracted core, other blocks schematic |
| Chopped baseband noise, model estimate from .noise | tt, slow, fast | 20.03 | 21.78 | 24.1 | at most 30 | nV/rtHz | model |
| Chopped baseband noise over the white floor, model estimate from .noise (not below 1) | tt, slow, fast | 1.041 | 1.044 | 1.044 | at least 1 |  | model |
| Whole circuit from reset: calibrates, chops and reads the sensor (typical) | tt | 25.87 | 25.87 | 25.87 | at least 25.5, at most 26.5 | dB | extracted core, other blocks schematic |
| Whole circuit from reset: calibrates, chops and reads the sensor | tt, slow, fast | 25.85 | 25.87 | 25.87 | at least 25.5, at most 26.5 | dB | extracted core, other blocks schematic |
| Phase margin of each conveyor's X follower loop, the worse of the two | tt, slow, fast; -40 and 125 C | 62.09 | 70.82 | 78.54 | at least 50 | deg | extracted core, other blocks schematic |
| Phase margin of the output common-mode feedback loop | tt, slow, fast; -40 and 125 C | 64.99 | 68 | 72.04 | at least 50 | deg | extracted core, other blocks schematic |
| Bias start-up from zero current: supply ramp start to reference current within 5% of final | tt, slow, fast; -40 and 125 C | 5.652 | 6.554 | 7.564 | at most 20 | us | extracted core, other blocks schematic |
| Model gain against the transistors' gain at the same corner | tt, slow, fast | 0.1371 | 0.1514 | 0.1736 | at most 2 | % | model |
| Self-checking bench of the calibration logic around its model: failed checks | one run, no corners | 0 | 0 | 0 | at most 0 |  | logic, Icarus |
| Reset test in Icarus: outputs unknown after reset | one run, no corners | 0 | 0 | 0 | at most 0 |  | logic, Icarus |
| Routed logic: DRC, antenna and routing violations | one run, no corners | 0 | 0 | 0 | at most 0 |  | routed logic, OpenROAD |
| Setup slack at the slow corner with a 5% derate | one run, no corners | 793.8 | 793.8 | 793.8 | at least 0 | ns | routed logic, OpenROAD |
| Setup slack at the fast corner with a 5% derate | one run, no corners | 797.3 | 797.3 | 797.3 | at least 0 | ns | routed logic, OpenROAD |
| Hold slack at the slow corner with a 5% derate | one run, no corners | 0.3172 | 0.3172 | 0.3172 | at least 0 | ns | routed logic, OpenROAD |
| Hold slack at the fast corner with a 5% derate | one run, no corners | 0.0982 | 0.0982 | 0.0982 | at least 0 | ns | routed logic, OpenROAD |
| Chopped gain at 125 C against -40 C at mid-code, reading the sensor, one run | tt, slow, fast | -0.3345 | -0.1397 | -0.08671 | at least -0.05, at most 0.05 | % | extracted core, other blocks schematic |
| Gain with the trim forced to code 0, reading the sensor | tt, slow, fast; -40 and 125 C | 25.83 | 25.86 | 25.88 | at least 25.5, at most 26.5 | dB | extracted core, other blocks schematic |
| Gain with the trim forced to code 63, reading the sensor | tt, slow, fast; -40 and 125 C | 25.83 | 25.85 | 25.87 | at least 25.5, at most 26.5 | dB | extracted core, other blocks schematic |
| Trim reach at code 0, input-referred correction (raises the output) | tt, slow, fast; -40 and 125 C; 6 mismatch samples | 16.64 | 17.55 | 18.56 | at least 16 | mV | extracted core, other blocks schematic |
| Trim reach at code 63, input-referred correction (lowers the output) | tt, slow, fast; -40 and 125 C; 6 mismatch samples | 16.91 | 17.83 | 18.85 | at least 16 | mV | extracted core, other blocks schematic |
| CMRR under mismatch from a 0.5 V step while reading the sensor | tt, slow, fast; 6 mismatch samples | 84.72 | 93.34 | 139.5 | at least 80 | dB | extracted core, other blocks schematic |
| Conveyor offset at 125 C with the code found by a search at -40 C | tt, slow, fast; 6 mismatch samples | 0.0005574 | 0.1243 | 0.2799 | at most 1 | mV | extracted core, other blocks schematic |
| Phase margin of the Z-copy drain tracking loops, the worse of the two | tt, slow, fast; -40 and 125 C | 80.56 | 81.73 | 82.79 | at least 50 | deg | extracted core, other blocks schematic |
| Largest spread in switching time between the inp and inn legs of the outer set at one edge, one gate net, reading the sensor | tt, slow, fast | 6.34 | 6.46 | 10.66 | at most 20 | ps | extracted core, other blocks schematic |
| Largest spread in switching time between the legs of the inner set at one edge, one gate net, reading the sensor | tt, slow, fast | 8.21 | 8.21 | 13 | at most 20 | ps | extracted core, other blocks schematic |
| Baseline of outer_turn_spread: the same spread with the sensor shorted (sensor_k = 0) | tt, slow, fast | 0.01 | 0.01 | 0.02 | at most 20 | ps | extracted core, other blocks schematic |
| Baseline of inner_turn_spread: the same spread with the sensor shorted (sensor_k = 0) | tt, slow, fast | 0.02 | 0.02 | 0.05 | at most 20 | ps | extracted core, other blocks schematic |
| Non-overlap of the outer phases at the switch gates, input set and demodulator | tt, slow, fast | 21.41 | 21.51 | 21.6 | at least 0 | ns | extracted core, other blocks schematic |
| Break-before-make of every set when cal falls or rises (short against outer set) | tt, slow, fast | 0.187 | 0.3224 | 0.4779 | at least 0 | ns | extracted core, other blocks schematic |
| Switch gate nets off their rail in calibration and in the four chopping phases | tt, slow, fast | 0 | 0 | 0 | at most 0 |  | extracted core, other blocks schematic |
| Phase margin of the bias's CTAT regulation loop | tt, slow, fast; -40 and 125 C | 79.07 | 81.96 | 84.13 | at least 50 | deg | extracted core, other blocks schematic |
| Residual input offset read at the converter's 80 sampling instants over two outer periods, worst of the mismatch run | tt, slow, fast; 6 mismatch samples | 6.635e-07 | 9.952e-07 | 0.0004611 | at most 20 | uV | extracted core, other blocks schematic |
| Modulator OTA's DC gain with the first integrator's load | tt, slow, fast; -40 and 125 C | 95.33 | 96.15 | 96.83 | at least 86 | dB | extracted core, other blocks schematic |
| Phase margin of the first integrator's loop, load kept, double injection | tt, slow, fast; -40 and 125 C | 90.7 | 91.55 | 92.3 | at least 60 | deg | extracted core, other blocks schematic |
| Least gap between the sampling and integrating phase families at the switch gates | tt, slow, fast | 7.566 | 8.154 | 9.7 | at least 5 | ns | extracted core, other blocks schematic |
| Chopped gain of the model, from Ri and Ro measured as built (26 dB within 0.5 dB) | tt, slow, fast | 25.83 | 25.85 | 25.85 | at least 25.5, at most 26.5 | dB | model |

<!-- end: generated by doc/char_table.py -->

## 6. Calibration

After reset (or a clock edge that samples recal high) the logic runs the
sequence below. During the whole search cal is high: the outer set is open,
the calibration short puts inp on both conveyor inputs, and the inner set and
both demodulators are held straight, so the comparator sees the conveyor
offset times the held gain.

| clock edges after reset | cal | half | strobe | action |
|---|---|---|---|---|
| 1-32 | 1 | 1 | 0 | wait for the bias and loops; trim = 32, cmp_q ignored |
| 33, 35 ... 43 | 1 | 1 | 1 | comparator strobed with the trial bit set |
| 34, 36 ... 44 | 1 | 1 | 0 | trial bit kept while cmp_q = 1, next bit offered |
| 45 | 1 | outward | 1 | end check at the found code |
| 46 | 0 | 0 | 0 | done = 1, span_err set, chopping starts |

The half element rounds the search, so the code found is the nearest
within the span. The end check looks once more at the found code with the
half element turned outward (on below mid-code, off from it up). span_err
rises with done when the code is 0 and the offset lies more than half an LSB
below it, or when the code is 63 and the offset lies above code 63's
correction. The top half LSB of code 63 therefore also reads as outside the
span. Offsets within comparator noise of either threshold may read either
way. `recal` restarts the wait and the search from mid-code, and done and
span_err fall until the new search ends. It is sampled as it stands, so a
source on another clock needs a synchroniser.

## 7. Chopper phase requirements

The chopper drivers (ip/chopdrv.sp) make every switch gate from the four
phases and cal. The inner set, the outer demodulator and the calibration
short are interlocked against their other phase, but the outer input set is
not: its two phases close from ph1o and ph2o directly, so the user must keep
them non-overlapping. The requirements below are those under which the
figures of section 5 were measured.

| requirement | value |
|---|---|
| phase levels | 0 and vdd, each through at most 200 ohm |
| edges | 2 ns; no slower edge was run |
| timing against clk | every edge 30-400 ns after a falling clk edge, inside the converter's integrating phase; the benches put them 30-54 ns after it |
| non-overlap of ph1x and ph2x at the source | at least 20 ns, inner and outer |
| outer edges | each on an inner edge (the outer 1-to-2 and 2-to-1 edges coincide with inner edges within the non-overlap window) |
| frequencies | inner 100 kHz, outer 25 kHz, four inner half periods in each outer half period |
| during calibration (cal high) | phases are ignored |
| phase when chopping starts | phase 1 of both sets high before the first edge |

The converter samples the channel output while clk is high and integrates
while it is low. A phase edge inside the sampling phase would let the
sampling capacitor close on a demodulator that is opening, so every chopper
edge must fall inside the integrating phase, and the gap from the early
sampling phase p1e falling to the first chopper gate leaving its rail is a
row (adc_edge_gap, at least 10 ns).

## 8. Power

Power from both supplies while chopping is 1.109 mW at tt (func bench, in
the sign-off run of section 5; limit 1.2 mW). At the fast crossings it
reached 1.38 to 1.40 mW (doc/crossings.md); the specification sets power at
typical only.

## 9. Layout

The core is drawn by layout/core.py from the kit's PCells: the outer and
inner input sets and the calibration short, mirror-symmetric about the
centre line; both conveyors' PMOS pairs as cross-quads in one n-well with an
ntap strip between the rows; the NMOS mirror row with dummies; the
degeneration resistors with end dummies and the MIM caps beside the array.

The drawn core covers 31,286 um2 with zero DRC errors in the kit's deck and
an LVS match (signoff/core.toml in the sign-off run of section 5; signoff
ran no antenna rules on the core, and density rules only where a cell asks
for them). The calibration logic through the stock flow uses 145 cells and
2,283 um2 of cells on a 112 x 112 um die (12,569 um2; flow bench, same run).

![Drawn core](core_layout.png)

## 10. Curves

The curves below are drawn by doc/plots.py (`make plots`) from the plot runs
of 2026-12-24, made in the working tree of commit 61373a2, whose circuits,
benches and logic are those of the sign-off run of section 5 (commit
4ca7c26): the gain bench at six temperatures at each corner, the
trim_sweep bench at each corner, the model bench at 125 C at each corner and
the cal_wave bench at tt. Figure 2 plots the values of the sign-off run named
in section 5. The model's own long records and their plots are in
doc/model.md.

Figure 1 shows the chopped gain reading the sensor from -40 to 125 C at each
corner, on the extracted core; the dotted line is 20 V/V (26.02 dB) and the
band the limit.

![Figure 1: gain over temperature](fig_gain_temp.png)

Figure 2 shows the residual input offset after trim and the conveyor offset
held, before and after trim, over the mismatch run (6 samples a corner).

![Figure 2: offsets over the mismatch run](fig_offsets.png)

Figure 3 shows the input noise at 125 C: the held spectrum from .noise and
the chopped baseband density that the model estimates from it.

![Figure 3: noise held and chopped](fig_noise.png)

Figure 4 shows the trim DAC's input-referred correction against code with
the half element off.

![Figure 4: trim transfer](fig_trim_transfer.png)

Figure 5 shows the calibration from power-up at tt: the supplies ramp to
10 us, reset is released at 12 us, the logic waits 32 cycles, searches, and
raises done at 57.5 us, 45.5 us after reset. Short spikes of the code are
the level shifters' outputs passing through one another between codes.

![Figure 5: calibration transient](fig_cal_transient.png)

## 11. Verification status

`.ci/run` ran in a clean clone of commit df16727 with HOME unset on
2026-12-25 in 27.4 minutes and 139.1 user CPU-minutes on 8 cores: 537
measurement tests passed. signoff/core.toml ended in SIGNOFF PASS: the
drawn core passed its own configuration (DRC, LVS, extraction and 8 rows;
section 9 says what its DRC left out). signoff/tsia.toml ended in SIGNOFF
OPEN: 40 of its 41 rows were met (section 5, with the converter's OTA and
phase-generator rows), and the one missed, the gain's drift from -40 to
125 C (gain_drift: -0.140, -0.087 and -0.335 % at tt, slow and fast against
0.05 %), stands in signoff/pending with four recorded attempts
(notes/gain-drift-hot.md). signoff/pending also holds the converter's rows
that run outside CI (section 12.4) and the parts not built or not run
(adc_model against the transistors, the converter at the crossings, its
conversion lengths on transistors, its drawing), a tool row on running one
fault, and three notes: one on the wording of a locked row, two for the
shared tool notes. The commits after df16727 change the CPU table's script
and its tests (doc/ci_cost.py) and the docs; CI was not rerun on them.

The planted faults below, each a patch applied to a copy, were all caught in
that run; the table gives the row that caught each and its figure there.

| fault (tests/faults/) | slip | caught by | figure |
|---|---|---|---|
| ro_count.patch | one Ro half of nine units instead of ten | model_chopped_gain | 25.387 to 25.409 dB at the three corners (25.5 to 26.5); the model measures Ri and Ro as built and follows the slip: model_gain stayed met (0.144 to 0.171 %) in signoff sim runs of the patched tree, 2026-12-25 |
| outer_enable_lockout.patch | outer enable without its lockout on the short | cal_short_gap | -0.021 to -0.270 ns at the three corners (at least 0) |
| trial_bit_level.patch | trial bit kept on the wrong comparator level | logic_bench | 5703 failed checks (at most 0) |
| ota_cascode_length.patch | the converter OTA's folded-branch PMOS cascodes at the kit's least length, 0.4 instead of 1 um | adc_ota_gain | 82.67 to 84.34 dB at the three corners, -40 and 125 C (at least 86) |
| dec_last_bit.patch | the decimator's result registered from the sum before the frame's last bit | logic_bench | 40752 failed checks (at most 0) |
| core_no_left_ties.patch (drawn core) | mirror region's substrate-tie ring started at the centre line, leaving the left mirror units untied | latchup_tie (LU.b) | 65.19 um (at most 20), signoff/core.toml |

The lockout fault is caught at slow by 21 ps only: without the lockout the
two gates race (notes/fault-lockout-slow-op.md, where the chopdrv bench's
move to a supply-ramp start is also recorded).

Not run in that sign-off run: the benches that no row uses (conveyor_dc,
lvlup, comparator, demod, startup_1ms, chan_plus, chan_minus, trim_sweep and
cal_wave). Outside CI, the crossings (doc/crossings.md), the known-answer
runs of chan (doc/design_review.rst, DR5) and the plot runs of section 10
ran them. DR6 is open against its own budget (doc/design_review.rst).

## 12. Converter

### 12.1 Function

`tsia_adc` (ip/tsia_adc.sp) holds the channel `tsia`, a 2 pF MIM reservoir on
each output and the modulator `dsm` (ip/dsm.sp). The modulator is a
fully differential, discrete-time, second-order single-bit loop with
delaying integrators and feedback to both, on its own supply vddc. In each
clock cycle the first integrator takes Cs1 (outp - outn) and, when the bit
is 1, removes Cr1 vbg, so full scale is FS = (Cr1 / Cs1) vbg = 1.6 vbg
(1.92 V). The channel output of 0.84 V at -40 C to 1.43 V at 125 C reads mu
= 0.42 to 0.79. The bit loop (StrongARM, bit latch, reference switches)
stays on vddc; the logic receives a copy through `lvldown`.

The table below gives the loop's sizes (a side, MIM units of 48 fF).

| item | value |
|---|---|
| Cs1, Cr1, Ci1 | 0.25, 0.40, 1.00 pF (5, 8, 20 units) |
| Cs2, Cr2, Ci2 | 0.25, 0.20, 0.50 pF (5, 4, 10 units) |
| integrator gains in units of FS | A1 = Cs1 / Ci1 = 1/4, A2 = Cs2 / Ci2 = 1/2 |
| OTAs | folded cascode, NMOS input, switched-capacitor CMFB, 22 uA each at tt |
| first OTA | chopped by quarter frames, + - - + |
| common mode | vcm = vddc / 2 from two PMOS diodes |
| bias | a second beta multiplier on vddc, 5 uA PTAT to each OTA |

### 12.2 Frames and result

A frame of N cycles (N = 160, 640 or 2560 by osr, table below) starts with
conv high for one cycle, which clears both integrators in its sampling phase
and the bit latch, so y[0] = 0. Summing the loop's state equations over the
frame gives exactly

    mu N (N - 1) / 2 = sum over m = 0..N-1 of (N + 1 - m) y[m] + v2[N] / (A1 A2 FS)

so `result` = sum (N + 1 - m) y[m] and mu = result / (N (N - 1) / 2). The
last term is the quantisation residue, below 2.2e-4 of full scale at N = 160.
The first OTA's offset is chopped + - - + over the frame's quarters, whose
sum and first moment against the linear weights are both zero.

| osr[1:0] | N | frame at 1 MHz |
|---|---|---|
| 0 | 160 | 160 us |
| 1, 3 | 640 | 640 us |
| 2 | 2560 | 2.56 ms |

Frames start on a rising edge of ph1o, which the logic sees through
`lvldown` and a two-stage synchroniser: conv rises on the first rising clk
edge after a ph1o rise, and the first frame after done starts on the second
ph1o rise after done. N is a whole number of outer periods, so every later
frame starts on the same edge. `valid` is high for one cycle when a frame
ends, and `result` holds until the next. A frame whose bit stays at one value
for more than 16 cycles, or whose mu lies outside 0.15 to 0.85, ends with
`range_err` instead of valid. recal or reset inside a frame ends it without
valid.

### 12.3 Ports

The converter adds the ports below to those of the channel (section 3).

| port | direction | level | function |
|---|---|---|---|
| vbg | in | 1.2 V | reference, from the system's bandgap (benches: 1 kohm and 100 pF) |
| clk | in | vddd | 1 MHz clock, the logic's |
| conv, chop | in | vddd | frame start and first-OTA chopping, from the logic |
| bit | out | vddd | the modulator's bit, for the decimator |
| ph1o_n | out | vddd | ph1o inverted, for the logic's frame start |
| vddc | supply | 3.3 V | the converter's own supply (joined to vdd in a system) |

The logic `tsia_logic` (rtl/tsia_logic.sv) holds `tsia_cal` and `tsia_dec`
and adds these ports to those of section 3.

| port | direction | function |
|---|---|---|
| osr[1:0] | in | frame length, read at a frame's start |
| ph1o_n | in | outer phase, inverted |
| bit_in | in | the modulator's bit |
| conv, chop | out | to the converter |
| result[21:0] | out | weighted bit sum of the last frame |
| valid | out | one cycle when result is new |
| range_err | out | one cycle when a frame left the loop's range |

### 12.4 Measured so far

The converter's blocks that cost little are judged in CI; the table gives
the sign-off run of section 11 (schematics, estimated wire loads).

| row | condition | least | greatest | limit | unit |
|---|---|---|---|---|---|
| OTA DC gain with the first integrator's load (adc_ota_gain) | tt, slow, fast; -40 and 125 C | 95.33 | 96.83 | at least 86 | dB |
| phase margin of the first integrator's loop (adc_ota_margin) | tt, slow, fast; -40 and 125 C | 90.70 | 92.30 | at least 60 | deg |
| gap between the sampling and integrating phase families (adc_nonoverlap) | tt, slow, fast | 7.57 | 9.70 | at least 5 | ns |
| channel offset at the converter's 80 sampling instants (offset_sampled) | tt, slow, fast; 6 mismatch samples | see section 5 | | at most 20 | uV |

The whole chain (bench convert: supply ramp, calibration, one frame of 160
reading the sensor) has run through twice, at tt, outside CI, 2026-12-25:
the committed deck with the channel's xtrtol 4 (`signoff sim
benches/converter.toml convert --corner tt` on the files of commit
2a5152a, 5106 user s), and before it a copy of the deck of commit d0715ed
with ngspice's trtol 1 (8402 user s).

| figure | xtrtol 4 (committed) | trtol 1 | limit |
|---|---|---|---|
| result, N = 160 | 7117 | 7117 | |
| mu | 0.55951 | 0.559513 | |
| mu with the residue | 0.55954 | 0.559532 | |
| mu_ref: channel output at the 160 sampling instants, frame weights, over 1.6 vbg | 0.55954 | 0.559538 | |
| convert_err_pct (convert_tt) | -0.0045 % | -0.0045 % | within 0.2 % |
| the same with the residue | +0.0004 % | -0.0010 % | |
| adc_edge_gap_ns | 25.6 ns | 25.6 ns | at least 10 |
| adc_power_mw, from vddc over the frame | 0.285 mW | 0.285 mW | at most 0.35 |
| temp_read_c, nominal gain 20, before any trim | 26.52 C | 26.51 C | (sensor at 27 C) |
| t_conv_us, conv's rise | 80.50 us | 80.50 us | |

At slow and fast the convert deck, and the modulator alone (bench dsm, two
frames at the range ends) at every corner, have not reached the end of
their frames: they stop with "timestep too small" where the kit's hv PSP
model gives a NaN or a Newton start fails at a latch's flip
(notes/psp-impact-nan.md); with xtrtol 4 convert stopped at 34.5 us at slow
and 153.5 us at fast. A convert run costs 85 CPU-minutes at tt with the
committed settings (notes/convert-cost.md), more than CI's budget holds
beside the channel's benches, so both benches run outside CI (`make
converter`, benches/converter.toml). The ratio and offset of the modulator
(adc_ratio, adc_offset) are not measured yet.

### 12.5 Reading a temperature

A frame gives mu = result / (N (N - 1) / 2): 12,720 at N = 160, 204,480 at
640 and 3,275,520 at 2560. The channel's output is G ln(8) kT/q and full
scale is 1.6 vbg, so the reading is proportional to absolute temperature:

    T = mu * 1.6 vbg * q / (G ln(8) k)          (kelvin)

With the nominal G = 20 and vbg = 1.2 V this is T = 535.7 K * mu, before
any trim. A one-point trim reads mu_0 at a known temperature T_0 and keeps
the ratio:

    T = T_0 * mu / mu_0                          (kelvin)

which takes out the channel's absolute gain and vbg's absolute value (vbg
held constant), and leaves the gain's drift over temperature, the
converter's own errors and vbg's drift (section 12.6).

Worked example, from the whole-chain run of section 12.4 (bench convert, tt,
2026-12-25, sensor at 27 C): result 7117 at N = 160, so mu_0 = 7117 / 12720
= 0.559513. Before trim it reads 535.7 K * 0.559513 = 299.75 K, 26.60 C
with vbg at 1.2 V (the bench prints 26.52 C with the frame's average of vbg
behind its 1 kohm). Trimmed at T_0 = 300.15 K (27 C), the constant is
300.15 / 0.559513 = 536.45 K, and a later frame at N = 160 with result 8000
reads 536.45 K * 8000 / 12720 = 337.39 K, 64.24 C.

### 12.6 Accuracy of a reading, one-point trim at 27 C

The table gives each source of error of a reading trimmed at 27 C, referred
to temperature at 125 C (398 K), measured on transistors where a bench has
run and modelled where not. The model is model/dsm_model.py (the loop
bit-true with the decimator's weights, the OTA's gain from the dsmota bench,
the comparator's offset and kT/C noise); its records are in
doc/dsm_records.md.

| source | figure | at 125 C | from | target |
|---|---|---|---|---|
| channel gain drift, -40 to 125 C | -0.140, -0.087, -0.335 % at tt, slow, fast | -0.68, -0.56, -1.45 K (N = 640) | measured: bench gain_drift, 2026-12-25; the K from the dsm-temp record (gain at six temperatures, commit bb7a4d1) | at most 0.05 % (0.2 K), not met (notes/gain-drift-hot.md) |
| channel residual offset | 0.26 to 0.63 uV over the mismatch run | 0.003 K | measured: chan, run H (section 5) | at most 2 uV |
| converter offset | 0.71 to 0.74 uV (the OTA's leak alone, tt, -40 and 125 C) | 0.004 K | model: bench dsm_loop (benches/converter.toml), 2026-12-25; not measured: bench dsm has not run through | at most 2 uV |
| converter gain drift (leak, A0 over temperature) | -0.0021, -0.0033, -0.0022 K at 125 C (tt, slow, fast) | 0.003 K | model: dsm-temp record | at most 100 ppm (0.04 K) |
| chopping pattern through the weights | convert_err -0.0045 % at tt, against the channel output at the sampling instants | | measured: convert at tt, 2026-12-25 (section 12.4) | 0 with frames on outer edges |
| quantization and kT/C noise, N = 640 | 9.9 ppm rms of mu with the residue | 5.5 mK rms | model: dsm-noise record | 0.01 K |
| vbg drift | the system's | | | stated beside the reading |

The channel's gain drift bounds a reading: it takes 0.56 to 1.45 K at
125 C, where every other source is below 0.01 K at N = 640. Its cause is the X node's
resistance on the side that the sensor's signal starves, which rises when
hot as the mirror under n1 runs out of headroom (notes/gain-drift-hot.md,
with four attempts, none yet taken into the design).

The records take the channel's gain from the gain bench, which averages
the output over an outer period and so includes the chopped settling loss
(1.76 % at tt, 27 C, model bench). The converter samples the settled output:
at tt, 27 C the convert run reads mu 0.55951 where the record's averaged
gain gives about 0.5504. A one-point trim takes out the constant part; the loss
moves by about 0.06 % over temperature (notes/gain-drift-hot.md), which the
records count and the converter would see only in part.

Figure 6 shows the INL of the result (quantization) and the loop's own
error with the residue; figure 7 the conversion noise against N at 125 C;
figure 8 the reading's error after the trim at each corner. Each is drawn by
doc/dsm_plots.py from the records named in doc/dsm_records.md.

![Figure 6: INL and the loop's own error](dsm_inl.png)

![Figure 7: conversion noise against N](dsm_noise.png)

![Figure 8: reading error after a one-point trim at 27 C](dsm_temp.png)
