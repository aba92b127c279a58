* ==========================================================================
* lc_load.sp    tank inductor of the cascode's drain load
* ==========================================================================
.subckt lc_load out vdd vss

* Ct and Rp, the rest of the tank, are drawn in lna_rf.

* tank inductor, outside the drawn core
* 4 nH, mid of the 3 to 5 nH that keeps Ct above the wiring and device
* capacitance at out
XLd  out  vdd  ind_q8  l=4n

.ends
