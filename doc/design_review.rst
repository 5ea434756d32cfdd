=====================
tsia design review
=====================

1. Method
=========

The plan was reviewed before design work by readers who had only the
specification, the locked limits and the plan (DR1 to DR6, worked by hand).
A second reading of the plan added three cases (R2.1 to R2.3). The landed
first cut was then read against the specification, and each finding was
shown by simulation on the landed commit (R3.1 to R3.5). The updated plan for
the repairs and the drawn core was read once more, each finding shown by a
short run in a scratch copy (P3.1 to P3.5). A fourth round read the landed
design (R4.1 to R4.5) and the plan of the converter (P4.1 to P4.5). Every
case that held is listed below with the fix taken and the bench or run that
covers it, or the part that will.

2. Findings
===========

The table lists each case, its severity (high: a locked row fails or is
measured wrongly; medium: a row fails at a corner, outside the locked
corners or after layout; low: a figure or a record is misleading), the fix
and its test.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - At 125 C the sensor's CM of 0.47 V leaves X near 0.44 V; an X stage at
       Vov 0.8 V sits in triode and the Z copies mirror wrongly. At 3.0 V a
       PMOS copy and cascode had 0.78 V for 1.0 V of need.
     - high
     - NMOS X stage and copies at Vov near 0.11 V, PMOS at 0.3 to 0.4 V, the
       X device cascoded, pair wells on vdd for drain headroom.
     - ``conveyor_dc`` (Z/X transfer and Vds - Vdsat over CM 0.35-1.3 V,
       full scale); gain at -40 and 125 C at every corner.
   * - DR2
     - A unit moved between X+ and X- is worth I_u Ri, so the first DAC
       spanned half of the +-16 mV; a sign-only SAR leaves one LSB.
     - high
     - Unit near 0.23 uA with a temperature-flat reference; a half-unit
       element on during the search and off at done, so the search rounds.
     - ``dac`` (span and LSB); conveyor_offset with mismatch; the logic's
       rounding cases (logic bench, row logic_bench).
   * - DR3
     - With a 16-cycle wait the MSB was decided before the bias and loops
       had settled at the slow corner.
     - high
     - Supplies ramp 0-10 us, reset rises at 12 us, the SAR waits 32
       cycles; pre-trim window at the end of the wait.
     - chan at slow; the startup row.
   * - DR4
     - Level shifters were sized at no locked corner's worst case (ss,
       -40 C, vddd 1.08 V against vdd 3.6 V).
     - medium
     - Sized at that crossing with at least 2x pull-down margin; static
       current checked at ff, 125 C, vdd 3.0 V, vddd 1.32 V.
     - ``lvlup`` at the crossings (make crossings).
   * - DR5
     - Dividing by the nominal gain hides an offset at a low-gain corner.
     - medium
     - chan divides by 18.84, the least gain that the gain row admits.
     - chan with +20 uV and with -20 uV at the sensor (make known).
   * - DR6
     - The X-node resistance was missing from the gain budget.
     - medium
     - X loop gain and X-stage gm sized for Rx under 6 ohm.
     - loop prints the differential DC loop gain; the gain rows; the model's
       agreement (row model_gain).
   * - R2.1
     - The DAC step is PTAT while conveyor offset is mostly threshold
       mismatch: a code found at -40 C is wrong by millivolts at 125 C.
     - high
     - Temperature-flat DAC reference (I Ri constant over -40 to 125 C).
     - Own row ``conveyor_offset_hot`` (``trim_drift``).
   * - R2.2
     - CMRR measured at zero signal: with the sensor connected the Z copies'
       current follows the X CM and the gain moves with it.
     - high
     - The X device cascoded and each Z copy's drain held on it by a
       tracking amplifier.
     - Own row ``cmrr_signal`` (``cmrr_sig``).
   * - R2.3
     - No bench forces the end codes, so a DAC with half the span passes
       every row.
     - medium
     - None needed in the circuit; the span is now measured.
     - Own rows ``trim_span_up``, ``trim_span_down``, ``gain_code0``,
       ``gain_code63``.
   * - R3.1
     - The loop bench broke each X loop with 1 GH and 1 F at the pair's
       gate, removing its 1.65 pF from X: the row read 54.8 deg where the
       common-mode loop had 28.5 deg (fast, -40 C) and peaked 6.4 dB at
       14 MHz. The tracking break dropped a gate load too.
     - high
     - Every loop opened by double injection with its load kept, pairs
       driven in common and differential mode. Miller capacitors from X
       removed; Ri split into two halves of two whole units each, with
       3.9 kohm and 5.4 pF from the midpoint to each n1.
     - Rows x_loop_margin, cm_loop_margin, track_loop_margin and the own row
       bias_loop_margin; ``tests/test_loop.py`` (a 20 pF load at the break:
       36.59 deg read, 56.69 deg by the old break).
   * - R3.2
     - The pre-trim offset is read at mid-code with the half element on, a
       quarter LSB of correction (0.14 mV at tt).
     - low
     - Labelled: the figure is the offset at mid-code with the half element
       on, as the SAR holds them during its wait.
     - ``benches/chan.meas`` header; the results table.
   * - R3.3
     - The crossing runs missed the conveyor at 3.0 V and 125 C and at full
       scale, and left out chopdrv, demod, bias and passives against devices.
     - low
     - Crossing corners in ``benches/crossings.toml``; conveyor_dc at
       +-71 mV; a demodulator bench and a 1 ms start-up bench.
     - ``make crossings``; table in ``doc/crossings.md``.
   * - R3.4
     - The residual (7.3 uV at tt) came from one kind of outer edge: the
       inp legs' gates came through NOR gates, the inn legs' through NAND
       gates, and the outer demodulator loaded two of the four nets.
     - medium
     - One gate net a phase for both outer legs, a calibration short through
       its own switches, the outer demodulator on its own drivers, every set
       interlocked against its other phase and the short.
     - Rows outer_turn_spread, inner_turn_spread (formerly outer_leg_skew,
       inner_leg_skew), outer_phase_gap, cal_short_gap,
       driver_states (``chopdrv``); the offset row.
   * - R3.5
     - Gain 25.64 dB with ff devices and wcs passives at 125 C, 0.14 dB above
       the limit before layout.
     - medium
     - X followed Y to 0.969 only (the mirror's output device near the edge
       of saturation): mirror 90u/4u, pairs 400u/2u, 30 uA tails.
     - Gain rows on the extracted core; func at ff_wcs (crossings);
       ``doc/noise_and_gain.md``.
   * - P3.1
     - Ri as two half-length segments carries the full contact resistance
       each: +1.4%, -0.12 dB.
     - medium
     - Each half of Ri is two whole units in parallel.
     - Gain rows; ``dac`` prints Ri (``ri_kohm``).
   * - P3.2
     - A small capacitor at the Ri midpoint cannot damp the common-mode X
       loop: 25-64 pF would be needed.
     - medium
     - Crossover measured first (13.8-15.7 MHz); Miller capacitors from the
       midpoint taken after four options were weighed
       (``notes/conveyor-cm-loop-margin.md``).
     - x_loop_margin; cmrr_signal with mismatch.
   * - P3.3
     - Symmetric core wiring cannot make the outer legs switch together
       while the demodulator hangs on two of their gate nets.
     - medium
     - As R3.4.
     - ``chopdrv`` at every corner and at the crossings.
   * - P3.4
     - Two rows of 25 um fingers with a ring only put P+ 45 um from a well
       tie (LU.a).
     - medium
     - An ntap strip between the PMOS rows.
     - DRC of the core in ``signoff/core.toml`` (LU.a and LU.b clean).
   * - P3.5
     - The extracted core, netlisted finger by finger, costs simulation time.
     - low
     - End dummies as single fingers; budgeted.
     - The CI run's time, stated with the results.
   * - R4.1
     - The model's gain uses fixed unit counts and a lone rppd unit, so the
       planted Ro-count fault moves the transistors and not the model.
     - medium
     - Ri and both Ro halves measured on the conveyor's netlist at each
       corner (deck model_r of model/bench.py); the model's gain uses them;
       the Ro-count fault is now caught by the new row model_chopped_gain.
     - Rows model_gain and model_chopped_gain, fault ro_count (run I).
   * - R4.2
     - The leg-skew rows read one gate net for both legs, so they measure the
       turn-on spread that the signal sets (5.9-10.7 ps).
     - low-medium
     - Rows renamed outer_turn_spread and inner_turn_spread; a baseline bench
       with the sensor shorted.
     - ``chopdrv`` and ``chopdrv_zero``, rows \*_turn_spread and
       \*_turn_spread_zero.
   * - R4.3
     - The drawn core couples the inner gate bus onto inn 1.50 fF and onto
       inp 0.47 fF (0.34 uV estimated).
     - low
     - Not fixed yet: equal distance or a shield, with the couplings printed
       by the layout script.
     - Later drawn-block work; offset row at every corner meanwhile.
   * - R4.4
     - Magic puts a net's whole diffusion on one device and the kit's model
       recomputes it on the others: +18% on the core's switch nodes.
     - low
     - Not fixed yet: record chan and gain at tt with the areas spread.
     - Later drawn-block work.
   * - R4.5
     - README and datasheet gave an input range of 0.35-1.3 V, against DR1.
     - low
     - Range stated as 0.47-1.3 V.
     - README section 4, datasheet ports table.
   * - P4.1
     - A plain double sum with N(N+1)/2 reads mu (N-3)/(N+1), -2.48% at
       N = 160.
     - high
     - Weights N + 1 - m and divisor N(N-1)/2 from the loop's summed
       equations (rtl/tsia_dec.sv); conv clears the latch, y[0] = 0.
     - Logic bench identity cases (row logic_bench); ``dsm`` adds the
       residue; ``convert``.
   * - P4.2
     - Chopper edges on the clock's falling edge let one sample in five
       close on a demodulator that is opening.
     - high
     - Every chopper edge 30-54 ns after a falling clock edge
       (``benches/phases.inc``).
     - Row adc_edge_gap (``convert``); convert at every corner.
   * - P4.3
     - An unchopped first OTA offset, frames off the outer edges and a low
       OTA gain each reach the reading.
     - high
     - First OTA chopped + - - + by quarter frames; frames start on a ph1o
       rise; A0 above 86 dB.
     - Rows adc_offset (``dsm``), adc_ota_gain (``dsmota``), convert.
   * - P4.4
     - 170 CPU-minutes against 150, and the planned converter benches
       multiplied it.
     - high
     - KLU on the transient benches, shorter windows
       (``notes/bench-cpu-budget.md``); each converter bench costed.
     - The CI run's CPU time by bench (``doc/ci_cost.md``).
   * - P4.5
     - Rows of the drawn blocks and modes that could not fail or would fail
       as written.
     - medium
     - Taken into the plan of the drawn blocks and modes.
     - Later work; nothing built here depends on it.

3. Status
=========

The table gives the closing figures of each finding. "Run F" is the CI run
of commit 7012aa1 (2026-12-24, clean clone), whose table is the README's
results table, on the extracted core. Other runs name
their commit; all are of 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 8 30 14 48

   * - Case
     - Bench or run
     - Status
     - Figures
   * - DR1
     - gain rows (run F); conveyor_dc at full scale, --schematic, crossings
       (commit 682b5b3)
     - closed over the sensor's range; open at CM 0.35 V
     - See the gain rows. conveyor_dc: see ``doc/crossings.md``. At CM
       0.35 V, below the sensor's 0.47 V, a device of the X stage leaves
       saturation.
   * - DR2
     - trim_span rows, conveyor_offset row (run F); logic_bench (sign-off
       run of commit 4ca7c26)
     - closed
     - See the rows; span 16.36 mV worst at ff_wcs with 6 samples
       (crossings). The logic bench's cases at k + 1/2 LSB plus and minus a
       little find the nearest code (0 failed checks).
   * - DR3
     - chan at slow (run F); startup row (run F)
     - closed
     - See the rows.
   * - DR4
     - lvlup at the crossings
     - closed
     - Pull-down margin 4.43 at ss_cold_3v6 (2 needed); static current
       1.25 nA at ff_wcs.
   * - DR5
     - chan_plus, chan_minus at tt, extracted core (commit 6f6363c)
     - closed
     - vos_res_signed +21.18 uV with +20 uV at the sensor and -20.58 uV with
       -20 uV: each moves by more than 20 uV from the 0.30 uV between them.
   * - DR6
     - loop, differential DC loop gain (commit 08f3941)
     - open against its budget; the gain rows are met
     - The "75 dB" quoted for the first cut came from a break that left the
       other X loop open. Driven differentially the X loop has 54-56 dB at
       -40 C and 38-49 dB at 125 C; Rx at 125 C is 5.0, 7.2 and 14 ohm
       (slow, tt, fast) on the side the sensor's signal starves, against a
       6 ohm budget. Its cost (1.1% at fast, 125 C) is inside the gain rows'
       figures.
   * - R2.1
     - conveyor_offset_hot (run F)
     - closed
     - See the row.
   * - R2.2
     - cmrr_signal (run F)
     - closed
     - See the row.
   * - R2.3
     - trim_span_up/down, gain_code0/63 (run F)
     - closed
     - See the rows.
   * - R3.1
     - loop (run F)
     - closed
     - See x_loop_margin, cm_loop_margin, track_loop_margin,
       bias_loop_margin. Common-mode peaking from the sensor to xp +0.11 dB
       (fast, -40 C; 9.9 dB before). Cost: 4000 um2 of MIM, 0.03 dB of gain,
       cmrr_sig at tt 97.7 to 96.6 dB; no current.
   * - R3.2
     - chan (run F)
     - closed (labelled)
     - The figure keeps its definition and says so.
   * - R3.3
     - make crossings
     - closed
     - ``doc/crossings.md``.
   * - R3.4
     - chan at tt, no mismatch; chopdrv rows (run F)
     - closed
     - Residual 0.018 uV at tt with no mismatch on the schematic, 0.30 uV on
       the extracted core (commit 08f3941); 0.63 uV worst of the mismatch run
       on the extracted core (run F; 12.0 uV on the first cut). Leg skew 6 to
       16 ps at every corner and crossing.
   * - R3.5
     - gain rows (run F); func at ff_wcs (crossings)
     - closed
     - See the rows and ``doc/crossings.md``.
   * - P3.1
     - dac ``ri_kohm`` (crossings)
     - closed
     - Ri 2.50 kohm at tt, as one unit.
   * - P3.2
     - loop (run F)
     - closed
     - As R3.1.
   * - P3.3
     - chopdrv (run F; crossings)
     - closed
     - As R3.4.
   * - P3.4
     - ``signoff run signoff/core.toml`` (run F)
     - closed
     - Zero DRC errors; own LU.b figure 16.65 um (limit 20).
   * - P3.5
     - CI run time (run F)
     - recorded
     - One gain run at tt: 176 s extracted against 140 s schematic (+26%).
       Whole CI run on commit 7012aa1: 27.3 minutes on 8 cores.

   * - R4.1
     - model bench and fault ro_count (run I); tests/test_model.py
     - closed
     - Ri 2503.2 ohm and each Ro half 25032 ohm at tt (ratio 20.0001),
       measured as built. With one Ro half of nine units the model follows
       the transistors (model_gain stays met) and its chopped gain leaves
       the 25.5-26.5 dB window, so row model_chopped_gain fails:
       25.387-25.409 dB at the three corners in run I (datasheet, section
       11).
   * - R4.2
     - chopdrv and chopdrv_zero (run G)
     - closed
     - outer_turn_spread 6.34-10.66 ps and inner_turn_spread 8.21-13 ps
       with the sensor read; 0.01-0.02 and 0.02-0.05 ps with it shorted.
   * - R4.3
     - not run
     - open
     - Later drawn-block work.
   * - R4.4
     - not run
     - open
     - Later drawn-block work.
   * - R4.5
     - README section 4, datasheet section 3
     - closed
     - Input range 0.47-1.3 V.
   * - P4.1
     - logic_bench and logic_reset (run G)
     - closed for the logic; open on the transistors
     - 0 failed checks, the summed identity exact on integer bit strings.
       ``convert`` at tt, outside CI (trtol 1, 2026-12-25): mu 0.559513
       against 0.559538 from the channel output with the frame's weights,
       -0.0045% (-0.0010% with the residue); with the committed xtrtol 4
       (5106 user s, 2026-12-25) the same result 7117 and -0.0045%.
       ``convert`` at slow (34.5 us) and fast (153.5 us) and ``dsm`` have
       not run through (notes/psp-impact-nan.md).
   * - P4.2
     - chan, chopdrv, gain and cmrr rows at the moved edges (run G)
     - closed at tt; open at slow and fast
     - Every chopper edge 30-54 ns after the clock's fall; the channel's
       rows met with them. adc_edge_gap 25.6 ns at tt (``convert``, outside
       CI); not measured at slow and fast.
   * - P4.3
     - adc_ota_gain, adc_ota_margin (run G)
     - open
     - A0 95.33-96.83 dB, margin 90.7-92.3 deg at every corner, -40 and
       125 C. adc_offset needs ``dsm``, which has not run through.
   * - P4.4
     - runs H and I, ``doc/ci_cost.md``, ``notes/convert-cost.md``
     - open for the converter
     - Run H: 119.9 user CPU-minutes against 150, within the 120 that leave
       the converter a share. Run I: 139.1, with the gain_drift bench, the
       converter's faults and the machine's pace (cmrr_sig, unchanged, 20%
       slower a run than in run H). A convert run costs 85 CPU-minutes at
       tt, of which the frame of 160 cycles is about 53 (863 accepted
       points, 4.8 Newton iterations a point and 3.3 ms an iteration in a
       cut run at tt), so convert_tt does not fit beside the channel's
       benches and the converter's benches stay outside CI.
   * - P4.5
     - not run
     - open
     - Taken into the plan of the drawn blocks and modes.

Run G is the CI run of commit d0715ed (2026-12-25, clean clone, HOME
unset, 8 cores). Run H is the CI run of commit 2a5152a (2026-12-25, clean
clone, HOME unset, 8 cores, nothing else running beside it). Run I is the CI run of commit df16727 (2026-12-25, clean clone, HOME
unset, 8 cores, nothing else running beside it).

4. Not run
==========

The figures here come from the transistor benches; the model (doc/model.md)
is held to them by row model_gain, but no finding is closed by the model
alone. The crossings
ran with no mismatch except the comparator and one DAC run. The noise
breakdown's grouping script is not committed.
