# Operating point of the output-side run under mismatch

Seen: in `make model-mismatch` (tt, 27 C, 2026-12-24) the run with the input
sets held and the demodulators chopping (model_dem) stopped at seed 1:
'Timestep too small; initial timepoint: trouble with node "inp"'. The same
seed's full chopping run passed, and the run passes at the three corners
and at -40, 27 and 125 C with no mismatch.

Cause: not settled. With gminsteps and srcsteps raised to 100 the operating
point failed again, at a node inside the chopper drivers (xdrv.s4).

Fix: none yet in the deck; the record names a seed whose chopping run fails
and leaves it out of the residual's statistics (7 of 8 seeds kept). Starting
both chopping runs from a supply ramp, as the whole-circuit benches do, is
the next attempt; it costs about 20 us more of transient a run.
