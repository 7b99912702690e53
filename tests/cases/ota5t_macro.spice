* Bench-only stand-in of volinv_ota5t for the tests of its ac bench, hand-written: ideal transconductors
* and RC poles of known value, never a part of the design.
* A0 = gm1 r1 gm2 rout, the pole at N1 lies at 1/(2 pi r1 c1), the dominant pole at OUT is set by the bench's load.
.param gm1=1m r1=10k c1=15.9155f gm2=100u rout=1meg
.subckt volinv_ota5t VDD VSS INP INN OUT IBIAS
* the reference sinks its current through rbias
rbias vdd ibias 100k

* first stage into N1
g1 vss n1 inp inn {gm1}
r1 n1 vss {r1}
c1 n1 vss {c1}

* output stage into OUT
g2 vss out n1 vss {gm2}
rout out vss {rout}
.ends
