# OTA: supply current at 125 C

Seen (benches/dsmota.sp, tt and fast at 125 C, 2026-12-24): with 2 uA in each
of the three bias branches the cell drew 35.0 uA from vdd at 125 C, 41.6 uA
with the 6.6 uA that enters ib. The bias is PTAT, so every branch grows by
1.32 from 27 to 125 C.

Fix: 1 uA in each branch (vbp diode, both cascode gates), their rppd doubled
to 1346 squares so that I R stays 0.35 V. 22.4 uA from vdd at 27 C and
36.5 uA with ib at 125 C, and A0 at tt rose
from 95.9 to 96.6 dB.
