# Decks with the logic ran with trtol 1

Seen: every deck that holds the logic's d_cosim (chan, chan_plus,
chan_minus, func, cal_wave, convert) logs "Reducing trtol to 1 for xspice
'A' devices", 2026-12-24: ngspice cuts the truncation-error factor from 7
to 1 for the whole circuit as soon as an XSPICE device is present. The
benches without the logic (gain, cmrr_sig, trim_drift, dsm) run with 7.

Cause: ngspice's own rule for XSPICE circuits; the control variable
`xtrtol` sets the value it uses instead ("Override trtol to 7").

Tried: `init = ["set xtrtol=7"]` in the [spice] section of
signoff/tsia.toml, so that the decks with the logic take the same time-step
control as the others. Runs at tt, nominal, one thread, 2026-12-24:

| run | trtol 1 | trtol 7 |
|---|---|---|
| chan, user s | 292 | 200 |
| chan vos_res_uv | 0.30415 | 0.30681 |
| chan cmrr_db | 144.94 | 144.35 |
| chan vos_sampled_uv, t_cal_us | 6.6348e-07, 45.501 | 6.6348e-07, 45.501 |
| convert cut to 20 us, user s | 459 | 267 |

chan ran through at slow and fast too (231 and 227 s), func at tt (130 s,
the same figures). Then the CI run of commit 4a674a3 (clean clone,
2026-12-25) lost chan at tt, mismatch sample 1: "timestep too small" at
3.68 us, during the supply ramp, trouble with node inp, the deck's first
node that no source drives, which is how the NaN of
notes/psp-impact-nan.md shows. With trtol 1 every CI run before the
chopper edges moved to 30-54 ns after the clock's fall had run all 18 chan
runs through.

The next CI run (commit a0c5140), with trtol 1 and the default solver,
lost chan at tt, mismatch sample 6: "timestep too small" at 147.03 us, on
an inner chopper edge, "cause unrecorded". A whole chan set (3 corners, 6
samples) with xtrtol 7 and the default solver lost tt sample 1 again, at
the same 3.679 us.

Fix: xtrtol 4. The whole chan set ran through at every corner and sample,
2026-12-25, in 4595 user s (with trtol 1 the CI run's 18 chan runs took
about 108 minutes of run time); func ran through at the three corners. The
figures: vos_res 0.245-0.508 uV at tt, 0.257-0.444 at slow, 0.281-0.628 at
fast. Which runs stop moves with every setting; it is the trap of
notes/psp-impact-nan.md, not a property of one value.
