=====================
tsia design review
=====================

1. Method
=========

The plan was reviewed before design work by readers who had only the
specification, the locked limits and the plan. Each finding is a failing
case worked through by hand; nothing was simulated in the review. A second
round read the plan again for three cases. Every case that held is listed
below with the fix taken and the bench or run that covers it. The status of
each, with the figures of the latest runs, is in ``docs/review.md``.

2. Findings
===========

The table lists each case, its severity (high: a locked row fails; medium: a
row fails at a corner or outside the locked corners), the fix and its test.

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
     - ``conveyor_dc`` (Z/X transfer and Vds - Vdsat over CM 0.35-1.3 V);
       gain at -40 and 125 C at every corner.
   * - DR2
     - A unit moved between X+ and X- is worth I_u Ri, so the first DAC
       spanned half of the +-16 mV; a sign-only SAR leaves one LSB.
     - high
     - Unit near 0.27 uA; a half-unit element on during the search and off
       at done, so the search rounds.
     - ``dac`` (span and LSB at -40, 27, 125 C); conveyor_offset with
       mismatch; the logic's rounding cases.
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
     - ``lvlup`` at both crossings (make blocks).
   * - DR5
     - Dividing by the nominal gain hides an offset at a low-gain corner.
     - medium
     - chan divides by 18.84, the least gain that the gain row admits.
     - chan with +20 uV and with -20 uV at the sensor (make known).
   * - DR6
     - The X-node resistance was missing from the gain budget.
     - medium
     - X loop gain of several thousand (Rx under 6 ohm).
     - loop prints the DC loop gain; the model's agreement (not built).
   * - R2.1
     - The DAC step is PTAT while conveyor offset is mostly threshold
       mismatch: a code found at -40 C is wrong by millivolts at 125 C, and
       every chan run calibrates at its own temperature, so no row shows it.
     - high
     - Temperature-flat DAC reference (I Ri constant over -40 to 125 C).
     - Own row ``conveyor_offset_hot`` (``trim_drift``: search at -40 C,
       read at 125 C, same mismatch sample).
   * - R2.2
     - CMRR measured at zero signal: with the sensor connected the Z copies'
       current follows the X CM and the gain moves with it.
     - high
     - The X device cascoded and each Z copy's drain held on it by a
       tracking amplifier.
     - Own row ``cmrr_signal`` (``cmrr_sig``: the CM step with dVbe(T)
       applied).
   * - R2.3
     - No bench forces the end codes, so a DAC with half the span passes
       every row.
     - medium
     - None needed in the circuit; the span is now measured.
     - Own rows ``trim_span_up``, ``trim_span_down`` (``dac``, mismatch,
       every corner, -40 and 125 C) and ``gain_code0``, ``gain_code63``.
