# A looser charge tolerance stops runs in the supply ramp

Seen: ngspice's charge tolerance sets most of the time points at the
modulator's and the choppers' edges. In a 15 us cut of the convert deck at
tt (supply ramp, then the modulator clocked from about 6 us), `chgtol`
1e-13 in place of the default 1e-14 cut the points of a clock cycle from
850 to 465 and the run from 212 to 144 user s; in chan (digital clock,
6 mismatch samples at tt, 2026-12-25) it cut a run from 257 to 162 s with
1e-13 and to 124 s with 1e-12, with vos_res within 0.04 uV of the CI run's
and every row met. The tolerance that the truncation test applies to a
capacitor's charge is reltol times chgtol, 1e-17 C at 1e-13: 50 uV on the
2 pF output load, a local error that the 80 us windows average.

Cause of the stops: the same trap as notes/psp-impact-nan.md. Larger time
steps across a flip (a bias start-up, a level shifter, a latch) leave the
kit's PSP model a Newton iterate far from the solution, its NaN is kept as
the start of every shorter try, and the run ends with "timestep too small".

Tried, each at the corners and samples named, 2026-12-25:

| setting | runs | stopped |
|---|---|---|
| chgtol 1e-13, all benches | every transient bench at tt; chan, cmrr_sig, trim_drift, gain, gain_lo, gain_hi, func, model, chopdrv, chopdrv_zero, dsmclk, startup at slow and fast | gain, gain_lo, gain_hi at tt -40 C (1.9 us); chan slow sample 1, func slow, chopdrv slow (5.47-5.50 us); cmrr_sig slow samples 2 and 5 (60.0 us, the common-mode step); dsmclk fast (5.02 us) |
| chgtol 1e-12, all benches | the same at tt; chan and cmrr_sig at slow and fast | gain at tt -40 C, func tt, the model's decks at tt, dsmclk tt; 4 of 12 chan and 2 of 12 cmrr_sig runs at slow and fast |
| chgtol 1e-13 in chan alone, digital clock | chan, 3 corners, 6 samples | 5 of 18 (tt sample 6 at 167 us, slow samples 3 and 4 at 5.59 and 5.39 us, fast samples 2 and 6 at 47.5 us) |
| chgtol 1e-13, 1e-12 and 1e-11 in convert | convert at tt, slow, fast | 1e-13: tt at 58.5 us, slow at 3.10 us, fast at 36.5 us (the clock's level shifter); 1e-12 and 1e-11: 2.74 us |
| chgtol 1e-13 and a 1, 2 or 5 ns largest step in convert | cut at 6 us, slow | none to 6 us (the 20 ns step stopped at 3.10 us); with 5 ns at tt, stopped at 6.02 us, where the modulator's clock starts |
| reltol 3e-4 in convert | cut, tt | 2.28 us |

Fix: none adopted. The benches keep the default charge tolerance; the
changes of this round that ran every run through are the digital clock of
the decks with the calibration logic, its 1 ns output bridges and KLU
(whole.inc, cal_cosim.inc; notes/bench-cpu-budget.md).
