* ============================================================================
* strongarm.sp : StrongARM comparator with SR latch and vddd output
* ============================================================================
* The input pair sets the offset. With an hv NMOS sigma(dVt) of 7 mV um a
* device, 72 um2 a side gives about 1.2 mV for the pair. Every node precharges to
* vdd while strobe_h is low and the tail is off, so no current flows between
* decisions. The output inverter runs on vddd with hv devices; its PMOS gate
* sees vdd when off, which the hv oxide allows.

.subckt strongarm outp outn strobe_h cmp_q vdd vddd vss

* tail switch, weak on purpose
* A strong tail pulls the pair's sources to vss at once, and the latch NMOS
* mismatch then refers to the input at 0.31 of its value. At 1u/2u it is 0.08.
xmt    tail  strobe_h vss   vss  sg13_hv_nmos w=1u    l=2u    ng=1

* input pair, large area for offset
xmip   dip   outp     tail  vss  sg13_hv_nmos w=24u   l=3u    ng=4
xmin   din   outn     tail  vss  sg13_hv_nmos w=24u   l=3u    ng=4

* regenerative latch
xmnp   lp    ln       dip   vss  sg13_hv_nmos w=4u    l=2u    ng=1
xmnn   ln    lp       din   vss  sg13_hv_nmos w=4u    l=2u    ng=1
xmpp   lp    ln       vdd   vdd  sg13_hv_pmos w=4u    l=2u    ng=1
xmpn   ln    lp       vdd   vdd  sg13_hv_pmos w=4u    l=2u    ng=1

* precharge switches
xmrlp  lp    strobe_h vdd   vdd  sg13_hv_pmos w=1u    l=0.4u  ng=1
xmrln  ln    strobe_h vdd   vdd  sg13_hv_pmos w=1u    l=0.4u  ng=1
xmrdp  dip   strobe_h vdd   vdd  sg13_hv_pmos w=1u    l=0.4u  ng=1
xmrdn  din   strobe_h vdd   vdd  sg13_hv_pmos w=1u    l=0.4u  ng=1

* latch node buffers, equal loads
xmpsb  set   lp       vdd   vdd  sg13_hv_pmos w=1u    l=0.4u  ng=1
xmnsb  set   lp       vss   vss  sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmprb  rst   ln       vdd   vdd  sg13_hv_pmos w=1u    l=0.4u  ng=1
xmnrb  rst   ln       vss   vss  sg13_hv_nmos w=0.5u  l=0.45u ng=1

* NOR SR latch, holds while the latch precharges
xmpq1  pq    qb       vdd   vdd  sg13_hv_pmos w=2u    l=0.4u  ng=1
xmpq2  q     rst      pq    vdd  sg13_hv_pmos w=2u    l=0.4u  ng=1
xmnq1  q     rst      vss   vss  sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmnq2  q     qb       vss   vss  sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmpb1  pqb   q        vdd   vdd  sg13_hv_pmos w=2u    l=0.4u  ng=1
xmpb2  qb    set      pqb   vdd  sg13_hv_pmos w=2u    l=0.4u  ng=1
xmnb1  qb    set      vss   vss  sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmnb2  qb    q        vss   vss  sg13_hv_nmos w=0.5u  l=0.45u ng=1

* down-shift to vddd
xmpo   cmp_q qb       vddd  vddd sg13_hv_pmos w=4u    l=0.4u  ng=1
xmno   cmp_q qb       vss   vss  sg13_hv_nmos w=1u    l=0.45u ng=1

.ends strongarm
