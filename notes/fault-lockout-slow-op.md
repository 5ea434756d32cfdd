# Lockout fault: the chopdrv run at slow stops at its operating point

The planted fault tests/faults/outer_enable_lockout.patch (outer enable
without its lockout on the short) gave cal_short_gap -0.133 ns at tt on
2026-12-24 (signoff sim, patched copy): the fault is caught there. In the
sign-off run of commit 4b213b6 its chopdrv run at slow stopped with
"Transient op failed, timestep too small", so signoff counted no catch and
the fault check failed.

Cause: not found yet. The clean chopdrv bench starts from an operating point
that converges only through ngspice's transient fallback (a note of the same
run); with the en gate changed, the fallback fails at slow.

Fix, not yet made: start the chopdrv bench from a supply ramp, as the
whole-circuit benches do, so that no operating point is needed. Until then
the fault stands in signoff/pending.
