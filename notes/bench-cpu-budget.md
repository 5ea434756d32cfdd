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
