# bias: Vgs/R loop of the ibdac reference rang

- Seen: scratch transient at tt, 27 C, 20 nA step into nv of the new CTAT
  branch (xmv, xmf, xrv): ibdac swung -2.2% / +1.1% at about 40 MHz before
  settling.
- Cause: the loop has two poles of similar frequency, nv (drain of xmv, a
  few tens of fF) and nf (xrv's own capacitance and the gate of xmv), so its
  unity-gain frequency lay above the second pole.
- Fix: xccv, a 15 x 15 um cap_cmim on nv, makes nv dominant; the same step
  now moves -0.1% and settles without ringing in about 0.1 us.
