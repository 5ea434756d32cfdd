# tsia: thermal-sensor readout with its converter, in IHP SG13G2

## 1. Description

tsia is the readout of an on-die thermal sensor: it reads the dVbe of a
diode pair (42 mV at -40 C to 71 mV at 125 C) and hands the system a number.
A current-mode instrumentation amplifier amplifies dVbe by 20: two
second-generation current conveyors with PMOS inputs, whose gain is the
ratio of rppd resistors Ro/Ri, inside nested choppers (inner 100 kHz, outer
25 kHz), so that their offset, 1/f noise and the inner switches' injection
leave at 25 kHz and are removed by the outer demodulator. A 6-bit trim DAC,
set at power-up by a SystemVerilog SAR through a StrongARM comparator,
cancels the conveyor offset so that little chopping ripple reaches the
converter. Behind the channel, a second-order incremental delta-sigma
converter on its own supply digitises the channel output against a 1.2 V
reference in frames of 160, 640 or 2560 cycles of the 1 MHz clock, and a
SystemVerilog decimator gives a 22-bit result per frame. Everything analog
is hand-written SPICE on sg13_hv devices, 3.0 to 3.6 V.

## 2. Block diagram

```
 sensor       outer chop    inner chop    conveyor pair (CCII+ x2)              inner demod  outer demod
 dVbe(T) -1k-> NMOS +      -> NMOS +     -> Y+ [core|conveyor] X+ -Ri/2-+-Ri/2- X- [..] Y- -> TG  -> TG  -> outp -+
 CM Vbe  -1k-> dummies        dummies         Z+ --Ro/2--+--Ro/2-- Z-   |(RC to n1p, n1n)  100 kHz 25 kHz -> outn -+
              25 kHz        100 kHz          trim DAC -> X+/X-   CMFB on the Ro midpoint           2 pF each    |
              cal short (inp to both conveyor inputs) through its own switches                                  |
 bias (beta multiplier, PTAT for the conveyors, temperature-flat for the DAC); StrongARM on outp/outn (calibration only)
 tsia_cal (SAR, 1.2 V) -> 9 level shifters -> cal hold, strobe, half-LSB element, trim[5:0];  cmp_q -> tsia_cal
                                                                                                               v
 dsm (vddc): Cs1 samples outp - outn in p1 -> integrator 1 (OTA1 chopped + - - +) -> integrator 2 -> StrongARM -> bit latch
             Cr1, Cr2 take vbg, to the summing nodes when the bit is 1;  vbg 1.2 V;  own bias, vcm = vddc/2
 tsia_dec (1.2 V): conv, chop -> dsm;  bit (through lvldown) -> weights N + 1 - m -> result[21:0], valid, range_err
```

The core (both chopper sets at the input, both conveyors' input pairs and
their mirror loads) is drawn: `layout/core.py` places the kit's PCells by
hand, and every bench simulates its extracted netlist.

![Drawn core](doc/core_layout.png)

## 3. Results

The table below is `spec/table.md` of `signoff run` on commit df16727, run
by `.ci/run` in a clean clone with HOME unset on 2026-12-25 (27.4 minutes on
8 cores, 139.1 user CPU-minutes, 537 measurement tests passed).
signoff/core.toml ended in SIGNOFF PASS and signoff/tsia.toml in SIGNOFF
OPEN: 40 of its 41 rows were met, and the one missed, the gain's drift from
-40 to 125 C (gain_drift, -0.335 % at fast against 0.05 %), stands in
signoff/pending with four recorded attempts (notes/gain-drift-hot.md). All
five planted faults of the channel and converter and the one of the core
were caught. signoff/pending also holds the converter's parts that run
outside CI or are not built yet, a tool row, a note on a locked row's
wording and two notes meant for the shared tool notes. The 139.1
CPU-minutes are inside the budget of 150; against the CI run of 2a5152a
(119.9) they hold the new gain_drift bench (3.1 minutes of run time), the
converter's two faults, the model's network deck and 79 more tests, and the
machine's pace: chan ran 6% and cmrr_sig, whose deck did not change, 20%
slower a run. The run's time by bench is in doc/ci_cost.md. The core is
drawn, and every bench simulates its extracted netlist; the other blocks
are schematics with estimated wire loads, which is why signoff's Status
reads "on the schematic". The model bench's figures (gain error, chopped
noise, the model's chopped gain) come from the model, and the chopped noise
is an estimate from .noise. The pre-trim offset is read at mid-code with
the half element on, as the logic holds them during its wait. The
converter's rows in this table are its OTA loop and its phase generator;
its whole-chain and modulator rows run outside CI, and the whole-chain runs
that have gone through (tt) are in the datasheet, section 12.4. The
datasheet (doc/datasheet.md, section 5) gives this run as least, typical
and greatest values with their conditions.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain, chopped, reading the sensor (26 dB within 0.5 dB) | at least 25.5, at most 26.5 | 25.839 | dB | slow temp=125 | 25.839 | 25.879 | met on the schematic |
| Residual input offset after trim, chopped, averaged over two outer periods, worst of the mismatch run | at most 20 | 0.62757 | uV | fast sample 3 | 0.26407 | 0.62757 | met on the schematic |
| Conveyor input offset with the choppers held, after calibration, worst of the mismatch run | at most 1 | 0.31496 | mV | fast sample 5 | 0.021448 | 0.31496 | met on the schematic |
| Conveyor input offset with the choppers held, before trim (reported beside the calibrated figure) | no limit | 0.82262 | mV | tt sample 1 | 0.014235 | 1.5845 | measured on the schematic (stretch) |
| Calibration completes after reset, whole circuit with its logic | at most 100 | 45.501 | us | slow sample 1 | 45.501 | 45.501 | met on the schematic |
| CMRR under mismatch, 0.5 V common-mode step in transient, averaged over two outer periods | at least 80 | 133.74 | dB | fast sample 3 | 133.74 | 165.41 | met on the schematic |
| White input noise at 10 kHz and 125 C with the sensor's source resistance, .noise, choppers held | at most 45 | 34.304 | nV/rtHz | slow temp=125 | 31.394 | 34.304 | met on the schematic |
| Power from both supplies while chopping | at most 1.2 | 1.1091 | mW | tt | 1.1091 | 1.1091 | met on the schematic |
| Chopped baseband noise, model estimate from .noise | at most 30 | 24.096 | nV/rtHz | fast | 20.035 | 24.096 | met on the schematic (stretch) |
| Chopped baseband noise over the white floor, model estimate from .noise (not below 1) | at least 1 | 1.041 |  | slow | 1.041 | 1.044 | met on the schematic (stretch) |
| Whole circuit from reset: calibrates, chops and reads the sensor (typical) | at least 25.5, at most 26.5 | 25.867 | dB | tt | 25.867 | 25.867 | met on the schematic |
| Whole circuit from reset: calibrates, chops and reads the sensor | at least 25.5, at most 26.5 | 25.846 | dB | slow | 25.846 | 25.867 | met on the schematic |
| Phase margin of each conveyor's X follower loop, the worse of the two | at least 50 | 62.086 | deg | fast temp=-40 | 62.086 | 78.545 | met on the schematic |
| Phase margin of the output common-mode feedback loop | at least 50 | 64.989 | deg | fast temp=125 | 64.989 | 72.036 | met on the schematic |
| Bias start-up from zero current: supply ramp start to reference current within 5% of final | at most 20 | 7.5635 | us | slow temp=125 | 5.6521 | 7.5635 | met on the schematic |
| Model gain against the transistors' gain at the same corner | at most 2 | 0.17356 | % | slow | 0.13708 | 0.17356 | met on the schematic |
| Self-checking bench of the calibration logic around its model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routed logic: DRC, antenna and routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup slack at the slow corner with a 5% derate | at least 0 | 793.79 | ns | tt | 793.79 | 793.79 | met |
| Setup slack at the fast corner with a 5% derate | at least 0 | 797.26 | ns | tt | 797.26 | 797.26 | met |
| Hold slack at the slow corner with a 5% derate | at least 0 | 0.3172 | ns | tt | 0.3172 | 0.3172 | met |
| Hold slack at the fast corner with a 5% derate | at least 0 | 0.0982 | ns | tt | 0.0982 | 0.0982 | met |
| Chopped gain at 125 C against -40 C at mid-code, reading the sensor, one run | at least -0.05, at most 0.05 | -0.33452 | % | fast | -0.33452 | -0.086715 | missed on the schematic |
| Gain with the trim forced to code 0, reading the sensor | at least 25.5, at most 26.5 | 25.831 | dB | slow temp=125 | 25.831 | 25.879 | met on the schematic |
| Gain with the trim forced to code 63, reading the sensor | at least 25.5, at most 26.5 | 25.828 | dB | slow temp=125 | 25.828 | 25.873 | met on the schematic |
| Trim reach at code 0, input-referred correction (raises the output) | at least 16 | 16.641 | mV | fast temp=-40 sample 2 | 16.641 | 18.556 | met on the schematic |
| Trim reach at code 63, input-referred correction (lowers the output) | at least 16 | 16.906 | mV | fast temp=-40 sample 1 | 16.906 | 18.851 | met on the schematic |
| CMRR under mismatch from a 0.5 V step while reading the sensor | at least 80 | 84.721 | dB | fast sample 4 | 84.721 | 139.48 | met on the schematic |
| Conveyor offset at 125 C with the code found by a search at -40 C | at most 1 | 0.27986 | mV | fast sample 5 | 0.00055737 | 0.27986 | met on the schematic |
| Phase margin of the Z-copy drain tracking loops, the worse of the two | at least 50 | 80.563 | deg | fast temp=-40 | 80.563 | 82.791 | met on the schematic |
| Largest spread in switching time between the inp and inn legs of the outer set at one edge, one gate net, reading the sensor | at most 20 | 10.66 | ps | fast | 6.34 | 10.66 | met on the schematic |
| Largest spread in switching time between the legs of the inner set at one edge, one gate net, reading the sensor | at most 20 | 13 | ps | fast | 8.21 | 13 | met on the schematic |
| Baseline of outer_turn_spread: the same spread with the sensor shorted (sensor_k = 0) | at most 20 | 0.02 | ps | fast | 0.01 | 0.02 | met on the schematic |
| Baseline of inner_turn_spread: the same spread with the sensor shorted (sensor_k = 0) | at most 20 | 0.05 | ps | slow | 0.02 | 0.05 | met on the schematic |
| Non-overlap of the outer phases at the switch gates, input set and demodulator | at least 0 | 21.407 | ns | fast | 21.407 | 21.595 | met on the schematic |
| Break-before-make of every set when cal falls or rises (short against outer set) | at least 0 | 0.18696 | ns | fast | 0.18696 | 0.47786 | met on the schematic |
| Switch gate nets off their rail in calibration and in the four chopping phases | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Phase margin of the bias's CTAT regulation loop | at least 50 | 79.068 | deg | fast temp=125 | 79.068 | 84.131 | met on the schematic |
| Residual input offset read at the converter's 80 sampling instants over two outer periods, worst of the mismatch run | at most 20 | 0.00046112 | uV | fast sample 6 | 6.6348e-07 | 0.00046112 | met on the schematic |
| Modulator OTA's DC gain with the first integrator's load | at least 86 | 95.332 | dB | fast temp=125 | 95.332 | 96.825 | met on the schematic |
| Phase margin of the first integrator's loop, load kept, double injection | at least 60 | 90.703 | deg | fast temp=-40 | 90.703 | 92.299 | met on the schematic |
| Least gap between the sampling and integrating phase families at the switch gates | at least 5 | 7.5661 | ns | fast | 7.5661 | 9.7003 | met on the schematic |
| Chopped gain of the model, from Ri and Ro measured as built (26 dB within 0.5 dB) | at least 25.5, at most 26.5 | 25.831 | dB | slow | 25.831 | 25.854 | met on the schematic |

The drawn core alone (`signoff/core.toml`, same run): zero DRC errors in the
kit's deck (signoff ran no antenna rules on it), an LVS match, 31,286 um2,
and the rows below, from its extracted netlist (on-resistance) and from the
project's own rule script on its GDS. The planted layout fault
(tests/faults/core_no_left_ties.patch) is caught by the LU.b row (65.19 um
against 20).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Outer chopper switch on-resistance, worst of the four, gate at vdd, 1.27 V at source and drain | at most 300 | 154.16 | ohm | slow | 134.93 | 154.16 | met |
| LU.b: farthest point of any N+ area outside an n-well from a substrate tie | at most 20 | 16.65 | um | tt | 16.65 | 16.65 | met |
| M1.e: spaces under 0.22 um beside Metal1 wider than 0.3 um, run above 1 um | at most 0 | 0 |  | tt | 0 | 0 | met |
| M1.f: spaces under 0.6 um beside Metal1 wider than 10 um, run above 10 um | at most 0 | 0 |  | tt | 0 | 0 | met |
| Mn.e: spaces under 0.24 um beside Metal2-5 wider than 0.39 um, run above 1 um | at most 0 | 0 |  | tt | 0 | 0 | met |
| Mn.f: spaces under 0.6 um beside Metal2-5 wider than 10 um, run above 10 um | at most 0 | 0 |  | tt | 0 | 0 | met |
| TM2.bR: spaces under 5 um beside TopMetal2 wider than 5 um, run above 50 um | at most 0 | 0 |  | tt | 0 | 0 | met |

## 4. Ports

The channel `tsia` (ip/tsia.sp) has the following ports.

| port | direction | level | function |
|---|---|---|---|
| inp, inn | in | 0.47-1.3 V | sensor, through its source resistance (0.47 V: DR1) |
| outp, outn | out | vdd/2 +- 0.72 V | demodulated output, 2 pF each |
| ph1i, ph2i | in | vdd | inner chopper phases, 100 kHz, non-overlapping |
| ph1o, ph2o | in | vdd | outer chopper phases, 25 kHz, edges on inner edges |
| cal | in | vddd | holds the choppers, shorts the inputs to inp |
| strobe | in | vddd | comparator strobe |
| th | in | vddd | half-LSB rounding element, on during the search |
| t5..t0 | in | vddd | trim code |
| cmp_q | out | vddd | comparator decision, 1 when outp > outn |
| vdd, vddd, vss | supply | 3.3 V, 1.2 V, 0 V | analog, logic, ground |

The calibration logic `tsia_cal` (rtl/tsia_cal.sv, 1 MHz) holds `cal`, sets
mid-code and the half element, waits 32 cycles, then decides one bit in two
cycles, MSB first, keeping a trial bit while `cmp_q` is 1. One more decision
at the found code sets `span_err` when the offset lies outside the trim span.
It drops the half element and `cal` and raises `done` 46 cycles after reset.
A clock edge that samples `recal` high starts the calibration again. Timing
and the meaning of `span_err` are in doc/datasheet.md, section 6.

The readout with its converter, `tsia_adc` (ip/tsia_adc.sp), adds the
ports below; the modulator `dsm` (ip/dsm.sp) runs from vddc.

| port | direction | level | function |
|---|---|---|---|
| vbg | in | 1.2 V | reference from the system's bandgap |
| clk | in | vddd | 1 MHz clock |
| conv, chop | in | vddd | frame start and first-OTA chopping, from the logic |
| bit | out | vddd | the modulator's bit |
| ph1o_n | out | vddd | ph1o inverted, for the logic's frame start |
| vddc | supply | 3.3 V | the converter's own supply |

The decimator `tsia_dec` (rtl/tsia_dec.sv) starts a frame of N = 160, 640 or
2560 cycles (osr[1:0]) on an outer edge after done, raises conv for its
first cycle, chops the first OTA + - - + by quarters, weights bit m by
N + 1 - m and gives result[21:0] with a one-cycle valid, or range_err when
the loop left its range. mu = result / (N (N - 1) / 2) reads outp - outn in
units of 1.6 vbg. rtl/tsia_logic.sv holds both blocks. The frame timing is
in doc/datasheet.md, section 12.

## 5. Use

The main job at the typical corner, the whole chain from supply ramp
through reset, trim and chopping to one conversion of the sensor (N = 160)
with the logic co-simulated in ngspice; it prints the result, mu and the
temperature that mu reads with the nominal gain (temp_read_c), before any
trim of gain or reference:

    make sim

The drawn core (build/gds/core.gds, from layout/core.py):

    make layout

The tests: measurement tests, then `signoff run` on signoff/core.toml (DRC,
LVS and the core's own rows) and on signoff/tsia.toml (every row of the
channel and the converter, on the extracted core), then the list of open
items:

    make test

The logic alone: `make rtl-bench` runs its self-checking bench and reset
test in Icarus, and `make flow` takes it through the stock OpenROAD flow
into build/flow.

Longer runs outside CI: `make crossings` runs each block's shortest bench at
the range crossings (table in doc/crossings.md), `make blocks` the block
benches at the locked corners and `make known` the known-answer runs of
chan; their printouts land in build/. `make model-drift`, `make
model-ripple` and `make model-mismatch` run the model's long records
(doc/model.md), and `make plots` draws the datasheet's curves after a
`make test`. The converter's model (model/dsm_model.py) has its own: `make
dsm-inl`, `make dsm-noise` and `make dsm-temp` (INL over 2,000 levels,
noise against N, and the temperature read after a one-point trim, in
doc/dsm_records.md), and `make converter` runs the converter's whole-chain
and modulator benches and the model's loop row (benches/converter.toml).

## 6. Tools

The project needs `signoff`, the project's sign-off command; only its last
line `SIGNOFF PASS` is signed off. It also needs ngspice 45 with XSPICE and
the Icarus bridge (ivlng), Icarus Verilog 13, Yosys with read_slang,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout with its
Python module (`$PYTHON_EXE`), Magic and netgen (through signoff), Python 3
with pytest, numpy and scipy (matplotlib for `make plots` only), and the
IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` checks for each and installs
what the package registries serve.

## 7. Files

| folder | contents |
|---|---|
| ip/ | one leaf cell a file (core, conveyor, demod, chopdrv, bias, trimdac, strongarm, lvlup; dsmota, dsmnet, dsmclk, dsmbias, lvldown), the channel tsia.sp, the modulator dsm.sp and the readout tsia_adc.sp |
| layout/ | core.py (the drawn core) and rules.py (own check of LU.b and the wide-metal spacing) |
| rtl/ | tsia_cal.sv, tsia_dec.sv, their top tsia_logic.sv, the co-simulation wrappers, build rules, and the Icarus bench and reset test in rtl/bench/ |
| flow/ | the stock OpenROAD flow of tsia_logic: configuration, constraints and the script that prints its figures |
| model/ | the channel's model of errors and noise (tsia_model.py) and the converter's (dsm_model.py), their command benches, block decks and long records |
| benches/ | ngspice decks, their measurement files (.meas), shared includes and the crossing corners |
| signoff/ | tsia.toml (channel), core.toml (drawn core), the locked limits and the pending list |
| tests/ | measurement tests (pytest), their decks in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, model, design review, crossings, noise and gain breakdown, curves and their generators |
| notes/ | design failures met, with cause and fix |

## 8. Status

The channel is on transistors with the core drawn, extracted and simulated
in every bench, and every row of the specification's locked limits is met
(section 3). The project's own row on the gain's drift from -40 to 125 C is
not: -0.140, -0.087 and -0.335 % at tt, slow and fast against 0.05 %, which
after a one-point trim at 27 C reads 0.56 to 1.45 K low at 125 C and bounds
how well a reading measures temperature (doc/datasheet.md, 12.6). Its
cause, the X node's resistance rising when hot as the mirror under n1 runs
out of headroom, and four attempts are in notes/gain-drift-hot.md.

The converter is built as a first cut on transistors: its leaves (dsmota,
dsmnet, dsmclk, dsmbias, lvldown), the parents dsm.sp and tsia_adc.sp, the
decimator and the logic top with its bench, reset test and stock flow, its
model (model/dsm_model.py) with its long records (doc/dsm_records.md), and
two planted faults. Its OTA loop and phase generator are judged in CI and
ran at the four crossings. Its whole-chain bench (`convert`) and modulator
bench (`dsm`) run outside CI from benches/converter.toml (`make
converter`): a convert run costs 85 CPU-minutes at tt, of which the frame
of 160 cycles is about 53 (notes/convert-cost.md), more than CI's budget of
150 holds beside the 139.1 of the present CI, and the modulator decks stop
with "timestep too small" at most corners (notes/psp-impact-nan.md). Both
convert runs that went through, at tt, read the sensor within 0.0045% of
the channel output (doc/datasheet.md, 12.4). Their rows, the model's row
against the transistors (adc_model), the converter at the crossings and
its conversion lengths on transistors stand in `signoff/pending` with its
drawing. The review findings and the runs that close them are in
`doc/design_review.rst`, the range crossings in `doc/crossings.md`, and
design failures met on the way in `notes/`.
