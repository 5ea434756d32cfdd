# Modulator deck spends its steps on the phase generator's gate chains

Seen: the dsm deck (benches/dsm.py, modulator alone) cut to 12 and 30 us,
tt, 2026-12-24, one thread, with other jobs on the machine. From 12 to
30 us: 921 accepted points a cycle, 4,700 Newton iterations and 10.7
CPU-seconds a simulated microsecond; 30% of all points rejected. Points sit
in bursts of 30 to 70 a nanosecond (15 to 30 ps steps) wherever a gate
switches, and are about one per 20 ns elsewhere. At a rising clock edge the
bursts were at 1-2 ns (clk level shifter, p2e, rn), 5-6 ns (p2 after the
lag stage), 17-18 ns (p1e, strobe, busy1), 20 ns (p1 after the lag stage),
24-31 ns (comparator and bit latch); the falling edge likewise.

Cause: every gate on an edge's path costs about ten steps, since the step
follows each sharp edge. The clock path ran through about 20 gates an edge
in turn (ck, ckb, go, e1n, p1e, p1eb, the lag stage, l1, l1n, p1, p1b, busy,
slow, wait, and again for the other family), and the lag stages put p1 and
p2 in bursts of their own 3 to 4 ns after p1e and p2e. Device evaluation is
85% of the run time, so the 144 MOS of the cell also cost on every
iteration.

Fix (ip/dsmclk.sp): the enable NAND drives p1eb and p2eb itself; p1 and p2
follow p1e and p2e through one low-threshold inverter with a slow pull-up
(lead on the falling edge only, no lag stage); the non-overlap delay is one
node, ok1 or ok2, pulled down at once and up through a long PMOS into
120 fF; ck, e1, e2 and the lag stages are gone; 118 MOS. Same deck, 12 to
30 us: 740 accepted points a cycle (-20%), 3,630 iterations (-23%) and 6.5
CPU-seconds (-40%) a microsecond. Bench dsmclk, 2026-12-24: nonoverlap
8.15, 9.70 and 7.57 ns, early lead 1.97, 1.97 and 2.19 ns at tt, slow and
fast, no bit, decision or state errors.

Left: the comparator's regeneration, the clock's lvlup (4 ns falling
delay) and the switch network's response still make about 600 points a
cycle; the lead (2 ns instead of 3.8 ns) keeps p1 and p2 in bursts of their
own on the falling side.
