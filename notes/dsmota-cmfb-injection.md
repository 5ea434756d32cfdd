# OTA: charge injection of the CMFB gate switches

Seen (benches/dsmota_tran.sp, tt, 2026-12-24): with 1u/0.45u NMOS switches
between cs and cmc, the output common mode jumped 35 mV up each time p2 fell
and came back in p2. The channel charge of the switches opening on cmc, by estimate
about 3 fC each, moved cmc by some 15 mV, and the CMFB loop moved the outputs
until cmc was back where the sinks need it.

Fix: gate-side switches 0.5u/0.45u and a dummy of half their total width on
cmc, driven by p2b. At the end of the last p1 the common mode is now 0.3 mV
off vcm (tt), at the end of p2 -7.7 mV.

The slow approach after the supply ramp (34 us at tt to within 10 mV) is not
the CMFB's. The integrator's summing nodes start far from vcm, and their
common-mode charge must come through vcm's 1 Mohm source, while Cs1 and Cs2
drag vcm down in every p1. With vcm from 2 kohm the same run settles by
20 us and leaves -6.0 mV at the end of p2, which is the CMFB's own error. The
bench clears ci1 in p1 during the ramp, as the frame start does.
