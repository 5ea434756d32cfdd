# Residual offset from the sensor's charge alone

Seen: the first residual model, -R_s f_o (Q_p - Q_n) from the charge each
sensor leg delivers in an outer period, gave -0.008 uV at tt, 27 C (0.15 uV
from the two outer edges, taken back by the six inner edges alone), while
chan read 0.304 uV and the charge run's own mean output 0.342 uV (model
bench and chan at tt, no mismatch, 2026-12-24).

Cause: the sensor's charge holds only what crosses R_s. Charge that the
switches move between the Y, ca and cb nodes drops across the switches
themselves, which the pairs see and R_s does not; and the demodulators add
an offset of their own after the conveyor.

Fix: the input side is read where the pairs are: the mean of (yp - yn)
times the chopping sign over one outer period, all sets chopping (0.280 uV);
the output side from a second run with the input sets held and the
demodulators chopping, its mean output over the chopped gain (0.072 uV).
Their sum, 0.351 uV, stands beside 0.342 uV from the charge run's output and
0.304 uV from chan. The sensor-charge term stays in the printout as
vos_res_sensor_uv.
