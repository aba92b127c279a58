* ==========================================================================
* lc_load.sp    parallel LC drain load of the cascode
* ==========================================================================
.subckt lc_load out vdd vss

* tank inductor, outside the drawn core
* 4 nH, mid of the 3 to 5 nH that keeps Ct above the wiring and device
* capacitance at out
XLd  out  vdd  ind_q8  l=4n

* tank capacitor, tunes 4 nH with M2, M4 and wiring to 2.44 GHz
XCt  out  vdd  cap_cmim  w=21.6u  l=21.6u

* shunt loss, about 0.8 kohm against 0.49 kohm of Ld's own loss, spends
* the spare gain so that S21 is near 15.8 dB at tt and 14.2 dB at ss_hot
XRp  out  vdd  vss  rppd  w=2u  l=6u

.ends
