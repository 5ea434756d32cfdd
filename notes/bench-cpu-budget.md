# CI over its CPU budget

Seen: a clean-clone CI run of commit 4ca7c26 took 170 CPU-minutes (user time)
against a budget of 150, half of it in chan (18 runs).

Cause: every transient bench used ngspice's default solver with a 20 ns
largest step, chan ran 18 us of static held output and 18 us more before its
first window, and the model's two injection decks ran with a 5 ns largest
step.

Fix, each measured at tt without mismatch on 2026-12-24 (user seconds, with
other jobs on the machine):

| bench | before | after | change | figures |
|---|---|---|---|---|
| chan | 378 | 295 | KLU; held window 59-61.5 us, chopping from 62 us, run 242 us | vos_res 0.3039 to 0.3042 uV, cmrr 144.88 to 144.94 dB |
| cmrr_sig | 145 | 123 | KLU | 98.419 dB both |
| gain | 82 | 54 | KLU, 100 ns largest step | 25.867 dB both |
| func | 225 | 168 | KLU, 100 ns largest step | 25.867 dB, 1.1091 mW both |
| model | 203 | 112 | KLU and a 20 ns largest step in its transient decks | gain_err 0.1506 to 0.1529 % |
| trim_drift | 39 | 38 | KLU | code 31, 0.1486 mV both |

Tried and dropped:
- chan with a 100 ns largest step ran 15% faster, but its known-answer deck
  then read a clock-locked pulse at the sampling instants as 417 uV instead
  of 490 uV, so chan keeps 20 ns.
- chan and cmrr_sig with 50 ns: cmrr_sig fell from 98.4 to 91.0 dB, which is
  the solver's floor, not the circuit, for 8% less time.
- trim_drift with 100 ns stopped with "timestep too small" on inp at 25 us.

Second round, 2026-12-25, on a machine that runs the chan deck of commit
4ca7c26 at tt in 392 user s (the 170-minute CI run gave it about 4.2
minutes, 252 s, a run): each figure at tt without mismatch, one thread,
other jobs on the machine.

| bench | before | after | change | figures |
|---|---|---|---|---|
| chan | 292 | 200 | xtrtol 7, dropped (notes/bench-xspice-trtol.md) | vos_res 0.3042 to 0.3068 uV, cmrr 144.94 to 144.35 dB |
| func | 168 (first round) | 130 | xtrtol 7, dropped | 25.867 dB, 1.1091 mW, t_cal 45.501 us |
| cmrr_sig | 142 | 102 | one outer period a window, step at 60 us, run 110 us | 98.419 to 98.343 dB |
| gain (two temperatures) | 106 | 76 | one outer period, run 60 us | 25.864 and 25.852 dB both |

From one cmrr_sig run at tt that kept the 190 us deck: the window after
the step read 1056.9075 mV over 110-150 us and 1056.9021 mV over 150-190 us,
so one period just after the step reads the CMRR 0.5 dB lower than two
periods (97.6 against 98.1 dB); the window before the step read the same
to 0.03 uV over either period. chan keeps two outer periods each side:
its locked rows say so.

The same CI run (commit 4a674a3) lost the model bench at slow: the
transient's operating point of its injection deck failed ("Transient op
failed, timestep too small, trouble with node inp") with KLU, which the
first round had added; the same deck runs with the default solver (37 s),
so the model's decks keep the default solver. That run took 158.6 user
CPU-minutes with xtrtol 7 and the two runs lost early.

KLU is dropped from the chan and func decks (benches/whole.inc) too: with
trtol 1, chan at tt, mismatch sample 1 stopped at 0.2 ns ("timestep too
small", trouble with node xtsia.xconv.xrop2.dt) with KLU and ran on with the
default solver (cut to 3 us, 2026-12-25). The decks that kept KLU (gain,
gain_lo, gain_hi, cmrr_sig, trim_drift, chopdrv, chopdrv_zero) ran all their
CI runs through in the run of commit 4a674a3.

Result: the CI run of commit d0715ed (clean clone, 2026-12-25) took 168.4
user CPU-minutes and 27.7 minutes on 8 cores, against the budget of 150;
chan's 18 runs are 46% of it (doc/ci_cost.md). Still open; part of the
overrun is this machine's pace (392 s for the chan deck that the
170-minute run gave about 252 s); chan keeps two outer periods a window
because its locked rows say so.

Third round, 2026-12-25, on the same machine, which ran the chan deck of
commit bbae7d8 at tt, nominal, in 257 user s with four other jobs beside
it (the 392 s above were taken on a loaded machine; the CI run's 18 chan
runs took 258 s each):

| change | runs | result |
|---|---|---|
| chan's clock a digital oscillator on the logic's input (no analog breakpoints at its edges) | chan cut to 100 us, tt | 109.9 to 90.4 user s; with the clock stopped after 62 us instead, 99.0 s |
| the same, bridges 200 ps as before | chan and func, 3 corners, 6 samples | all 6 chan runs and func at fast stopped at 44.5006 us, the first strobe |
| the same with 1 ns ramps on the logic's output bridges | chan and func, 3 corners, 6 samples | all 21 ran through, 212 s a chan run with 7 runs side by side |
| and KLU in whole.inc | chan and func, 3 corners, 6 samples | all 21 ran through, about 195 s a chan run with 7 runs side by side |
| a looser charge tolerance, 1e-13 or 1e-12 | every transient bench | runs stopped at every setting tried (notes/bench-charge-tolerance.md) |

The figures of the last set: vos_res 0.279-0.535 uV at tt, 0.264-0.409 at
slow, 0.269-0.628 at fast (the CI run of d0715ed: 0.245-0.508,
0.257-0.444, 0.281-0.628), t_cal 45.501 us, func 25.867, 25.846 and
25.850 dB and 1.1091 mW at tt. A chan run is 25% cheaper than in the CI
run of d0715ed.

A profile of one chan run at tt (21,940 accepted time points, 73,529
Newton iterations, 217 user s, 82% of it the devices' load): in the
chopping windows 1,935 of every 3,668 points are steps of the 20 ns
largest step, so half of the points are that floor, which the windows'
figures need (the first round above).

Result: the CI run of commit 2a5152a (clean clone, 2026-12-25, nothing
else on the machine) took 119.9 user CPU-minutes and 22.0 minutes on 8
cores: chan 50.7 minutes for 18 runs (169 s a run against 258 s in the run
of d0715ed), cmrr_sig 19.1 (64 s a run against 87 s with an unchanged
deck), trim_drift 9.1 (doc/ci_cost.md). Part of the drop is the machine's
pace on the day, as cmrr_sig shows; the same commit on a slower day may take
more. A convert run at tt (85 CPU-minutes with the committed settings,
notes/convert-cost.md) does not fit beside it.
