* ==========================================================================
* lc_load.sp    parallel LC drain load of the cascode
* ==========================================================================
.subckt lc_load out vdd vss

* tank inductor, outside the drawn core
* 4 nH, mid of the 3 to 5 nH that keeps Ct above the wiring and device
* capacitance at out
XLd  out  vdd  ind_q8  l=4n

* tank capacitor
* Tunes 4 nH with the drains of M2 and M2s, M4's gate and the extracted
* out net to 2.44 GHz, centred at ss_hot, where S21 has the least margin.
XCt  out  vdd  cap_cmim  w=20.5u  l=20.5u

* shunt loss
* About 0.55 kohm against 0.49 kohm of Ld's own loss. It spends the spare
* gain of the extracted core, so S21 is near 15.5 dB at tt and 15.1 dB at
* ss_hot, and the buffer's IP3 refers to a higher input level.
XRp  out  vdd  vss  rppd  w=2u  l=4u

.ends
