# Conveyor X loops oscillated in common mode

Seen: the first chopped transient (core and conveyor, ideal bias stand-in, tt,
27 C) swung both X nodes together between 0.06 and 1.6 V with a period near
3 us, and a static transient with a 30 mV input step did the same.

Cause: in common mode no current flows in Ri, so the X node sees only the
cascoded NMOS stage, the cascoded PMOS source and the DAC: megohms. With the
first-stage output n1 also at high impedance, the loop had two low poles. The
AC check, with one loop opened and the other closed, loaded X with Ri and
showed a healthy margin, which hid it.

Fix: Miller capacitor from X to n1 on each side (pole splitting). The loop
bench now also drives both X loops together.
