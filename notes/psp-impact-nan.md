# Modulator decks stop on a NaN from the hv PSP model

Seen: the dsm and convert decks stop with "timestep too small ... trouble
with node vbg" at times that move with every option (2.74, 4.81, 6.0, 8.0,
11.0 us in the cut dsm deck at reltol 1e-3 to 3e-4; 212.5 us in the whole
dsm deck at 1e-4; 7.27 us in convert at slow with trtol 7), 2026-12-24.
With `set ngdebug` ngspice prints "non-convergence, node vbg is nan": vbg is
only the deck's first node that is not driven by a source, and the whole
solution is NaN. Removing either OTA, the second bias or the phase
generator, or adding cshunt, rshunt, gmin, vntol or abstol, moves the stop
or hides it in one deck and not in the next, so no block is to blame.

Cause, as far as run: the impact-ionization branch of the kit's hv PSP
model. Diagnostic copies of the kit's model folder outside the project
(/tmp), cut dsm deck, reltol 1e-3, tt:

| copy | stop |
|---|---|
| as in the kit | 2.74 us |
| swigate 0 | 2.74 us |
| swgidl 0 | 2.74 us |
| swimpact 0 | none to 30 us (105 user s; with trtol 20, 64 s against 153 s at the project's settings) |

Each of the 345 modulator transistors, evaluated alone with its terminal
voltages of the last accepted point and of the extrapolated next one, gives
no NaN, so the NaN comes from a Newton iterate far from the solution.
ngspice's OSDI load evaluates every device at the last iterate (prev_solve
= CKTrhsOld in src/osdi/osdiload.c, ngspice's source), also after a
rejected step, so once one iterate is NaN every shorter step fails too.

Tried on the whole decks, 2026-12-25: trtol 1 in place of 7, which cuts
more steps, did not help. The dsm deck stopped at 31.5 us (tt, trouble at
clkh), 44.5 us (slow, vbg) and 31.5 us (fast, clk), where it had run to
212.5 us at tt with 7. The convert deck, with the channel's settings
(trtol 7), stopped at 111.5 us at tt (inside the frame, "cause unrecorded"),
7.27 us at slow and 67.5 us at fast ("trouble with node
xadc.xdsm.xls_clk.na", the clock's level shifter); with trtol 1 at 34.5 us
at slow ("cause unrecorded", the first step of a clock edge, every node
at rest) and 31.5 us at fast (xls_clk.na again). All but the stops during
the supply ramp fall on a rising clock edge, where the clock's level
shifter and the comparator flip. A rejected step hands its last iterate on
as the start of the next try, so a try that overshoots a latch's flip can
leave every shorter try to start on the far side of it.

The channel shows it too, more rarely: with trtol 7 in the decks with the
logic, chan at tt, mismatch sample 1, stopped at 3.68 us in the CI run of
commit 4a674a3 (trouble with node inp, its first free node), where trtol 1
had run every CI run through before the chopper edges moved; with trtol 1
tt sample 6 stopped at 147.03 us (notes/bench-xspice-trtol.md).

More of the same, 2026-12-25: every setting that lets the solver take
longer steps moves the stops earlier (notes/bench-charge-tolerance.md).
The slow convert deck with chgtol 1e-13 stopped at 3.10 us on the first
20 ns step after a clock edge's breakpoint; with a largest step of 1, 2
or 5 ns it ran past 6 us, so a long step across a flip is what starts the
trap, but the 5 ns deck then stopped at 6.02 us at tt, where the
modulator's clock starts. In the channel's decks with the logic, a digital
clock (no analog breakpoint at the clock's edges) stopped chan and func at
fast at 44.5006 us, the first strobe, until the logic's output bridges got
1 ns ramps. itl4 5 or 30, gmin 1e-10, and the default solver in place of
KLU left the slow stop at 3.10228 us unchanged; cshunt 1e-16 moved it to
5.48 us, method=trap to 3.44 us, and maxord 1 stopped at 0.2 ns.

The dsm deck with trtol 4 (the value the decks with the logic take) in a
copy of benches/dsm.py, 2026-12-25: tt stopped at 72.5 us (vbg, 414 user
s), slow at 7.27 us (vbg, 11 s) and fast at 36.5 us (clk, 189 s).

Fix: none in the project. The kit's model and ngspice are not the
project's to change, and switching impact ionization off in a bench would
change the transistors that the rows judge. The decks keep reltol 1e-4 and
trtol 7, and 4 where the logic is in the deck, the value with which all 18
chan runs went through (notes/bench-xspice-trtol.md); the
converter's rows stand in signoff/pending, and the shared tool notes do not
hold this trap yet (pending row notes_psp_nan).
