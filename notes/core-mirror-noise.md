# Input noise above the limit from the first-stage mirror loads

Seen: noise bench, tt, 125 C: 62 nV/rtHz against 45. The four NMOS mirror
loads of the core (30/4 um) were half of the output noise, mostly flicker at
10 kHz; the X-stage NMOS and Z copies came next.

Tried: L 16 um at W 20 um. The mirror's Vov rose to about 0.5 V at 125 C,
pushed the X-side pair device into triode and gave 134 nV/rtHz.

Fix: small mirror devices (30/4 um, Vov 0.15 V) with 20 kohm rppd source
degeneration (gm R near 2.5), and 12 uA instead of 8 uA in each pair device.
Noise bench, tt, 125 C: 37.9 nV/rtHz; 43.3 nV/rtHz once the X-stage devices
and compensation were set for stability and headroom (see the other notes).
