# ngspice can wait forever on a missing logic image

Seen: `make test`'s measurement tests on 2026-12-25, run beside seven
simulations, failed test_logic_missing_image with subprocess's time-out
after 120 s. Twelve copies of that test started side by side: eleven
passed in 1.1-1.8 s, one left ngspice sleeping at no CPU with the deck
cosim_logic_smoke.sp until it was killed.

Cause, as far as read: the deck's d_cosim names an image that is not
there, so Icarus never starts; most runs end with the deck's timing
measures failing (the outputs never move), but ngspice's d_cosim can also
wait for the other side without end. ngspice is not the project's to
change.

Fix: tests/spice.py turns a run past its time-out into a SpiceError, as it
does a failed measure, and test_logic_missing_image takes either message
as the failure that a missing image must give. Neither path can pass.
