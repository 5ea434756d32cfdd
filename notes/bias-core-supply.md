# bias: core current moved 5% over the supply range

- Seen: DC sweep of vdd 3.0 to 3.6 V at tt, 27 C: ibcv 8.91 to 9.35 uA.
- Cause: the drain of the 1 um xm2 follows vp, which follows vdd; its DIBL
  shifts the weak-inversion balance of the core.
- Fix: NMOS cascode xm2c with its gate on vcn holds the drain near 0.77 V.
  ibcv now moves 0.24% from 3.0 to 3.6 V at -40, 27 and 125 C.
