* =============================================================================
* core_stub.spice                 behavioural stand-in for bench plumbing tests
* =============================================================================
* Connected inputs give D = 1 when VINP is above VINN. Shorted inputs give
* D = 1 when the trim sign T5 is low, so a deck's trim wiring can be checked.

.subckt sdm_core VDD VSS VINP VINN VREFP VREFN VCM VCMI VTRIMP VTRIMN IBIAS CLK
+ SHORT T5 T4 T3 T2 T1 T0 D DB
rbias IBIAS VSS 10k
bdec  DEC VSS v = v(SHORT) < v(VDD)/2 ? (v(VINP) > v(VINN) ? v(VDD) : 0) : (v(T5) < v(VDD)/2 ? v(VDD) : 0)
bcom  DECB VSS v = v(VDD) - v(DEC)
rd    DEC  D  100
rdb   DECB DB 100
.ends sdm_core
