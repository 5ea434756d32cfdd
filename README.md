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
 dVbe(T) -1k-> NMOS +      -> NMOS +     -> Y+ [core|conveyor] X+ --Ri-- X- [..] Y- -> TG       -> TG    -> outp
 CM Vbe  -1k-> dummies        dummies         Z+ --Ro/2--+--Ro/2-- Z-  (CMFB)      100 kHz     25 kHz  -> outn
              25 kHz        100 kHz          trim DAC -> X+/X-                                           2 pF each
 bias (beta multiplier, PTAT for the conveyors, temperature-flat for the DAC); StrongARM on outp/outn (calibration only)
 tsia_cal (SAR, 1.2 V) -> 9 level shifters -> cal hold, strobe, half-LSB element, trim[5:0];  cmp_q -> tsia_cal
```

## 3. Results

RESULTS_TABLE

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

The tests: measurement tests, then `signoff run signoff/tsia.toml` whole,
then the list of open items:

    make test

`make blocks` runs the block benches at their crossings and `make known` the
known-answer runs of chan; their printouts land in build/blocks/.

## 6. Tools

The project needs `signoff`, the project's sign-off command; only its last
line `SIGNOFF PASS` is signed off. It also needs ngspice 45 with XSPICE and
the Icarus bridge (ivlng), Icarus Verilog 13, Yosys with read_slang, Python 3
with pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` checks for
each and installs what the package registries serve.

## 7. Files

| folder | contents |
|---|---|
| ip/ | one leaf cell a file (core, conveyor, demod, chopdrv, bias, trimdac, strongarm, lvlup) and the channel tsia.sp |
| rtl/ | tsia_cal.sv, its co-simulation wrapper and build rules |
| benches/ | ngspice decks, their measurement files (.meas) and shared includes |
| signoff/ | tsia.toml, the locked limits and the pending list |
| tests/ | measurement tests (pytest) and their decks in tests/cases/ |
| doc/, docs/ | the design review and its closing table |
| notes/ | design failures met, with cause and fix |

## 8. Status

STATUS_TEXT
