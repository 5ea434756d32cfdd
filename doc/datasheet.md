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
| inp, inn | in | 0.35-1.3 V | sensor, through its source resistance |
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

The table below is signoff's own table of the sign-off run of `.ci/run` on
commit 4b213b6 in a clean clone, 2026-12-24. For each row it gives the worst
value over the three corners (and -40 and 125 C where the row runs there),
where it was found, and the least and greatest values. Mismatch figures are
the worst of 6 fixed-seed samples at each corner. A min, typical and max
table by corner and temperature has not been drawn up yet.

Every bench simulates the extracted core, with the other blocks as
schematics. signoff's Status reads "on the schematic" whenever some block of
a bench is a schematic. The model bench's figures (gain error, chopped
noise) come from the model, and the chopped noise is an estimate from
.noise. Every phase margin comes from the loop bench, which breaks each
loop by double injection with the load at the break kept, and drives both
loops of a pair in common and in differential mode.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain, chopped, reading the sensor (26 dB within 0.5 dB) | at least 25.5, at most 26.5 | 25.838 | dB | slow temp=125 | 25.838 | 25.878 | met on the schematic |
| Residual input offset after trim, chopped, averaged over two outer periods, worst of the mismatch run | at most 20 | 0.62551 | uV | fast sample 3 | 0.24349 | 0.62551 | met on the schematic |
| Conveyor input offset with the choppers held, after calibration, worst of the mismatch run | at most 1 | 0.31496 | mV | fast sample 5 | 0.021448 | 0.31496 | met on the schematic |
| Conveyor input offset with the choppers held, before trim (reported beside the calibrated figure) | no limit | 0.82262 | mV | tt sample 1 | 0.014235 | 1.5845 | measured on the schematic (stretch) |
| Calibration completes after reset, whole circuit with its logic | at most 100 | 45.501 | us | tt sample 1 | 45.501 | 45.501 | met on the schematic |
| CMRR under mismatch, 0.5 V common-mode step in transient, averaged over two outer periods | at least 80 | 133.73 | dB | fast sample 3 | 133.73 | 166.95 | met on the schematic |
| White input noise at 10 kHz and 125 C with the sensor's source resistance, .noise, choppers held | at most 45 | 34.304 | nV/rtHz | slow temp=125 | 31.394 | 34.304 | met on the schematic |
| Power from both supplies while chopping | at most 1.2 | 1.1091 | mW | tt | 1.1091 | 1.1091 | met on the schematic |
| Chopped baseband noise, model estimate from .noise | at most 30 | 24.096 | nV/rtHz | fast | 20.035 | 24.096 | met on the schematic (stretch) |
| Chopped baseband noise over the white floor, model estimate from .noise (not below 1) | at least 1 | 1.041 |  | slow | 1.041 | 1.044 | met on the schematic (stretch) |
| Whole circuit from reset: calibrates, chops and reads the sensor (typical) | at least 25.5, at most 26.5 | 25.867 | dB | tt | 25.867 | 25.867 | met on the schematic |
| Whole circuit from reset: calibrates, chops and reads the sensor | at least 25.5, at most 26.5 | 25.846 | dB | slow | 25.846 | 25.867 | met on the schematic |
| Phase margin of each conveyor's X follower loop, the worse of the two | at least 50 | 62.086 | deg | fast temp=-40 | 62.086 | 78.545 | met on the schematic |
| Phase margin of the output common-mode feedback loop | at least 50 | 64.989 | deg | fast temp=125 | 64.989 | 72.036 | met on the schematic |
| Bias start-up from zero current: supply ramp start to reference current within 5% of final | at most 20 | 7.5635 | us | slow temp=125 | 5.6521 | 7.5635 | met on the schematic |
| Model gain against the transistors' gain at the same corner | at most 2 | 0.16571 | % | slow | 0.13137 | 0.16571 | met on the schematic |
| Self-checking bench of the calibration logic around its model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routed logic: DRC, antenna and routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup slack at the slow corner with a 5% derate | at least 0 | 797.95 | ns | tt | 797.95 | 797.95 | met |
| Setup slack at the fast corner with a 5% derate | at least 0 | 799.01 | ns | tt | 799.01 | 799.01 | met |
| Hold slack at the slow corner with a 5% derate | at least 0 | 0.3605 | ns | tt | 0.3605 | 0.3605 | met |
| Hold slack at the fast corner with a 5% derate | at least 0 | 0.1204 | ns | tt | 0.1204 | 0.1204 | met |
| Gain with the trim forced to code 0, reading the sensor | at least 25.5, at most 26.5 | 25.828 | dB | slow temp=125 | 25.828 | 25.875 | met on the schematic |
| Gain with the trim forced to code 63, reading the sensor | at least 25.5, at most 26.5 | 25.828 | dB | slow temp=125 | 25.828 | 25.875 | met on the schematic |
| Trim reach at code 0, input-referred correction (raises the output) | at least 16 | 16.641 | mV | fast temp=-40 sample 2 | 16.641 | 18.556 | met on the schematic |
| Trim reach at code 63, input-referred correction (lowers the output) | at least 16 | 16.906 | mV | fast temp=-40 sample 1 | 16.906 | 18.851 | met on the schematic |
| CMRR under mismatch from a 0.5 V step while reading the sensor | at least 80 | 84.947 | dB | fast sample 4 | 84.947 | 129.94 | met on the schematic |
| Conveyor offset at 125 C with the code found by a search at -40 C | at most 1 | 0.27986 | mV | fast sample 5 | 0.00055737 | 0.27986 | met on the schematic |
| Phase margin of the Z-copy drain tracking loops, the worse of the two | at least 50 | 80.563 | deg | fast temp=-40 | 80.563 | 82.791 | met on the schematic |
| Largest skew between the inp and inn legs of the outer set at one edge | at most 20 | 10.65 | ps | fast | 6.04 | 10.65 | met on the schematic |
| Largest skew between the legs of the inner set at one edge | at most 20 | 13 | ps | fast | 8.36 | 13 | met on the schematic |
| Non-overlap of the outer phases at the switch gates, input set and demodulator | at least 0 | 21.407 | ns | fast | 21.407 | 21.596 | met on the schematic |
| Break-before-make of every set when cal falls or rises (short against outer set) | at least 0 | 0.18696 | ns | fast | 0.18696 | 0.47786 | met on the schematic |
| Switch gate nets off their rail in calibration and in the four chopping phases | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Phase margin of the bias's CTAT regulation loop | at least 50 | 79.068 | deg | fast temp=125 | 79.068 | 84.131 | met on the schematic |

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
| non-overlap of ph1x and ph2x at the source | at least 20 ns, inner and outer |
| outer edges | each on an inner edge (the outer 1-to-2 and 2-to-1 edges coincide with inner edges within the non-overlap window) |
| frequencies | inner 100 kHz, outer 25 kHz, four inner half periods in each outer half period |
| during calibration (cal high) | phases are ignored |
| phase when chopping starts | phase 1 of both sets high before the first edge |

## 8. Power

Power from both supplies while chopping is 1.109 mW at tt (func bench, same run; limit 1.2 mW). At the fast crossings it reached 1.38-1.40 mW (doc/crossings.md); the specification sets power at typical only.

## 9. Layout

The core is drawn by layout/core.py from the kit's PCells: the outer and
inner input sets and the calibration short, mirror-symmetric about the
centre line; both conveyors' PMOS pairs as cross-quads in one n-well with an
ntap strip between the rows; the NMOS mirror row with dummies; the
degeneration resistors with end dummies and the MIM caps beside the array.

The drawn core covers 31,286 um2 with zero DRC errors in the kit's deck and an LVS match (signoff/core.toml, run of 2026-12-24 on commit 7012aa1). The calibration logic through the stock flow uses 145 cells and 2,283 um2 of cells on a 112 x 112 um die (flow bench, 2026-12-24).

![Drawn core](core_layout.png)

## 10. Curves

The curves of gain over temperature, offsets over the mismatch run, noise
held and chopped, trim transfer and calibration transient are drawn by
doc/plots.py (`make plots`). They have not been drawn yet, so no curve is
committed. The model's own long records and their plots are in
doc/model.md.

## 11. Verification status

`.ci/run` ran in a clean clone of commit 4b213b6 on 2026-12-24 in 40.3
minutes. Every row of the channel was met (33 of 33 items, table of
section 5), and the drawn core passed its own configuration. Of the three
planted faults of the channel, the Ro count (caught by model_gain) and the
trial bit kept on the wrong comparator level (caught by logic_bench) were
caught. The outer-enable lockout fault reads a negative cal_short_gap at
tt, but its run at slow stopped at the operating point, so signoff counts
no catch and the run ended in SIGNOFF FAIL. That fault stands in
signoff/pending. The layout fault of the core was caught (LU.b).

Not run for this datasheet: the crossings after the logic change (done now
at 46 cycles), conveyor_dc (no row), and the curves of section 10. DR6 is
open against its own budget (doc/design_review.rst).
