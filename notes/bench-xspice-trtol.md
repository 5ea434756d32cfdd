# Decks with the logic ran with trtol 1

Seen: every deck that holds the logic's d_cosim (chan, chan_plus,
chan_minus, func, cal_wave, convert) logs "Reducing trtol to 1 for xspice
'A' devices", 2026-12-24: ngspice cuts the truncation-error factor from 7
to 1 for the whole circuit as soon as an XSPICE device is present. The
benches without the logic (gain, cmrr_sig, trim_drift, dsm) run with 7.

Cause: ngspice's own rule for XSPICE circuits; the control variable
`xtrtol` sets the value it uses instead ("Override trtol to 7").

Fix: `init = ["set xtrtol=7"]` in the [spice] section of
signoff/tsia.toml, so the decks with the logic take the same time-step
control as the others. Runs at tt, nominal, one thread, 2026-12-24:

| run | trtol 1 | trtol 7 |
|---|---|---|
| chan, user s | 292 | 200 |
| chan vos_res_uv | 0.30415 | 0.30681 |
| chan cmrr_db | 144.94 | 144.35 |
| chan vos_sampled_uv, t_cal_us | 6.6348e-07, 45.501 | 6.6348e-07, 45.501 |
| convert cut to 20 us, user s | 459 | 267 |

The modulator decks stop at some corners with either value
(notes/psp-impact-nan.md).
