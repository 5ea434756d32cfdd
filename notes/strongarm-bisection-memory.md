# Offset search reads the SR latch's memory

Seen: comparator bench, tt, no mismatch: a bisection with one strobe a run read
-0.145 mV on a symmetric circuit.

Cause: the operating point always starts the SR latch at q = 0, and the decision
threshold depends on the last decision by about +-0.14 mV (loading of the latch
nodes by the SR stage and the input's recovery from the previous strobe).

Fix: every run first strobes a 20 mV input of one sign, then judges the second
strobe. The search is done after a low and after a high decision and the two
thresholds are averaged; the nominal offset now reads 0.
