# tsia: thermal-sensor readout channel in IHP SG13G2

## 1. Description

tsia is the readout channel of an on-die thermal sensor. It amplifies the
dVbe of a diode pair (42 mV at -40 C to 71 mV at 125 C) by 20 in a
current-mode instrumentation amplifier: two second-generation current
conveyors with PMOS inputs, whose gain is the ratio of rppd resistors Ro/Ri.
The amplifier sits inside nested choppers (inner 100 kHz, outer 25 kHz), so
that its offset, its 1/f noise and the inner switches' injection leave at
25 kHz and are removed by the outer demodulator. A 6-bit trim DAC, set at
power-up by a SystemVerilog SAR through a StrongARM comparator, cancels the
conveyor offset so that little chopping ripple reaches the next stage. The
channel is hand-written SPICE on sg13_hv devices, 3.0 to 3.6 V.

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

The core (both chopper sets at the input, both conveyors' input pairs and
their mirror loads) is drawn: `layout/core.py` places the kit's PCells by
hand, and every bench simulates its extracted netlist.

![Drawn core](doc/core_layout.png)

## 3. Results

The table below is `spec/table.md` of `signoff run signoff/tsia.toml` on
commit 69a90cb, run by `.ci/run` in a clean clone on 2026-12-24. Every figure
is from the schematic (no layout is extracted yet, and the model is not
built); "Where" names the corner, temperature and mismatch sample of the
worst value. Rows after the logic and flow rows are the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain, chopped, reading the sensor (26 dB within 0.5 dB) | at least 25.5, at most 26.5 | 25.664 | dB | fast temp=125 | 25.664 | 25.82 | met on the schematic |
| Residual input offset after trim, chopped, averaged over two outer periods, worst of the mismatch run | at most 20 | 12.012 | uV | fast sample 4 | 0.56017 | 12.012 | met on the schematic |
| Conveyor input offset with the choppers held, after calibration, worst of the mismatch run | at most 1 | 0.31039 | mV | slow sample 3 | 0.025071 | 0.31039 | met on the schematic |
| Conveyor input offset with the choppers held, before trim (reported beside the calibrated figure) | no limit | 0.8639 | mV | tt sample 1 | 0.061363 | 1.2675 | measured on the schematic (stretch) |
| Calibration completes after reset, whole circuit with its logic | at most 100 | 43.501 | us | tt sample 1 | 43.501 | 43.501 | met on the schematic |
| CMRR under mismatch, 0.5 V common-mode step in transient, averaged over two outer periods | at least 80 | 96.242 | dB | tt sample 4 | 96.242 | 111.44 | met on the schematic |
| White input noise at 10 kHz and 125 C with the sensor's source resistance, .noise, choppers held | at most 45 | 40.86 | nV/rtHz | slow temp=125 | 38.2 | 40.86 | met on the schematic |
| Power from both supplies while chopping | at most 1.2 | 1.0693 | mW | tt | 1.0693 | 1.0693 | met on the schematic |
| Chopped baseband noise, model estimate from .noise | at most 30 |  | nV/rtHz |  |  |  | not measured (stretch) |
| Chopped baseband noise over the white floor, model estimate from .noise (not below 1) | at least 1 |  |  |  |  |  | not measured (stretch) |
| Whole circuit from reset: calibrates, chops and reads the sensor (typical) | at least 25.5, at most 26.5 | 25.806 | dB | tt | 25.806 | 25.806 | met on the schematic |
| Whole circuit from reset: calibrates, chops and reads the sensor | at least 25.5, at most 26.5 | 25.664 | dB | fast | 25.664 | 25.806 | met on the schematic |
| Phase margin of each conveyor's X follower loop, the worse of the two | at least 50 | 54.837 | deg | fast temp=-40 | 54.837 | 73.485 | met on the schematic |
| Phase margin of the output common-mode feedback loop | at least 50 | 64.579 | deg | fast temp=125 | 64.579 | 71.651 | met on the schematic |
| Bias start-up from zero current: supply ramp start to reference current within 5% of final | at most 20 | 7.5635 | us | slow temp=125 | 5.6521 | 7.5635 | met on the schematic |
| Model gain against the transistors' gain at the same corner | at most 2 |  | % |  |  |  | not measured |
| Self-checking bench of the calibration logic around its model: failed checks | at most 0 |  |  |  |  |  | not measured |
| Reset test in Icarus: outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Routed logic: DRC, antenna and routing violations | at most 0 |  |  |  |  |  | not measured |
| Setup slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Setup slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Gain with the trim forced to code 0, reading the sensor | at least 25.5, at most 26.5 | 25.65 | dB | fast temp=125 | 25.65 | 25.816 | met on the schematic |
| Gain with the trim forced to code 63, reading the sensor | at least 25.5, at most 26.5 | 25.65 | dB | fast temp=125 | 25.65 | 25.816 | met on the schematic |
| Trim reach at code 0, input-referred correction (raises the output) | at least 16 | 16.641 | mV | fast temp=-40 sample 2 | 16.641 | 18.556 | met on the schematic |
| Trim reach at code 63, input-referred correction (lowers the output) | at least 16 | 16.906 | mV | fast temp=-40 sample 1 | 16.906 | 18.851 | met on the schematic |
| CMRR under mismatch from a 0.5 V step while reading the sensor | at least 80 | 81.54 | dB | fast sample 1 | 81.54 | 122.22 | met on the schematic |
| Conveyor offset at 125 C with the code found by a search at -40 C | at most 1 | 0.86168 | mV | slow sample 5 | 0.072753 | 0.86168 | met on the schematic |
| Phase margin of the Z-copy drain tracking loops, the worse of the two | at least 50 | 79.293 | deg | fast temp=-40 | 79.293 | 81.998 | met on the schematic |

## 4. Ports

The channel `tsia` (ip/tsia.sp) has the following ports.

| port | direction | level | function |
|---|---|---|---|
| inp, inn | in | 0.35-1.3 V | sensor, through its source resistance |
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
cycles, MSB first, keeping a trial bit while `cmp_q` is 1. It drops the half
element and `cal` and raises `done` 44 cycles after reset.

## 5. Use

The main job at the typical corner, the whole circuit from supply ramp
through reset, trim and chopping with the logic co-simulated in ngspice:

    make sim

The drawn core (build/gds/core.gds, from layout/core.py):

    make layout

The tests: measurement tests, then `signoff run` on signoff/core.toml (DRC,
LVS and the core's own rows) and on signoff/tsia.toml (every row of the
channel, on the extracted core), then the list of open items:

    make test

Longer runs outside CI: `make crossings` runs each block's shortest bench at
the range crossings (table in doc/crossings.md), `make blocks` the block
benches at the locked corners and `make known` the known-answer runs of
chan; their printouts land in build/.

## 6. Tools

The project needs `signoff`, the project's sign-off command; only its last
line `SIGNOFF PASS` is signed off. It also needs ngspice 45 with XSPICE and
the Icarus bridge (ivlng), Icarus Verilog 13, Yosys with read_slang, KLayout
with its Python module (`$PYTHON_EXE`), Magic and netgen (through signoff),
Python 3 with pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run`
checks for each and installs what the package registries serve.

## 7. Files

| folder | contents |
|---|---|
| ip/ | one leaf cell a file (core, conveyor, demod, chopdrv, bias, trimdac, strongarm, lvlup) and the channel tsia.sp |
| layout/ | core.py (the drawn core) and rules.py (own check of LU.b and the wide-metal spacing) |
| rtl/ | tsia_cal.sv, its co-simulation wrapper and build rules |
| benches/ | ngspice decks, their measurement files (.meas), shared includes and the crossing corners |
| signoff/ | tsia.toml (channel), core.toml (drawn core), the locked limits and the pending list |
| tests/ | measurement tests (pytest), their decks in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | design review, crossings, noise and gain breakdown, layout plot |
| notes/ | design failures met, with cause and fix |

## 8. Status

Every block is on transistors and the core is drawn, extracted and
simulated in every bench. Not built yet, and listed in `signoff/pending`
with every row that they leave unmeasured: the Python model and its bench,
the logic's own bench, reset test and flow, the circuit and logic faults and
the datasheet. The review findings and the runs that close them are in
`doc/design_review.rst`; the range crossings in `doc/crossings.md`; design
failures met on the way in `notes/`.
