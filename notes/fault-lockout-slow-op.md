# Lockout fault: the chopdrv run at slow stopped at its operating point

The planted fault tests/faults/outer_enable_lockout.patch (outer enable
without its lockout on the short) gave cal_short_gap -0.133 ns at tt on
2026-12-24 (signoff sim, patched copy): the fault was caught there. In the
sign-off run of commit 4b213b6 its chopdrv run at slow stopped with
"Transient op failed, timestep too small", so signoff counted no catch and
the fault check failed.

Cause: the chopdrv bench started from an operating point of the whole
channel at fixed supplies. Even the clean bench reached it only through
ngspice's transient fallback (gmin and source stepping failed, log of that
run); with the en gate rewired, the fallback failed too at slow.

Fix: benches/chopdrv.sp now ramps both supplies 0-10 us, as whole.inc does,
and starts its timeline at t0 = 20 us (chopdrv.meas reads t0 from the deck's
.csparam; tests/test_chopdrv.py runs the known deck at t0 = 0 and 20 us and
without t0). Runs of 2026-12-24, signoff sim chopdrv, one corner each:

| run                 | tt         | slow       | fast       |
| ------------------- | ---------- | ---------- | ---------- |
| clean cal_short_gap | 0.322 ns   | 0.478 ns   | 0.187 ns   |
| fault cal_short_gap | -0.133 ns  | -0.021 ns  | -0.270 ns  |

The clean figures are those of the fixed-supply start within 0.2 ps (skews
6.50/5.91/10.65 ps outer, 8.28/8.39/13.01 ps inner at tt/slow/fast). At slow the fault is
caught by 21 ps only. Without the lockout, the outer gate rises three gates
after cal_h falls (en, the NAND, the output stage) and the short's gate falls
two gates after it (the NAND3 and its output stage), so the two race; their
turn-on and turn-off levels decide the overlap. The thin margin is the
fault's, not the design's: the clean gap at slow is 0.478 ns.
