* ==========================================================================
* steer.sp    switched cascode group and its range driver
* ==========================================================================
.subckt steer x out vdump lg lg2 enb vdd vss

* switched cascode group
* M2s and M3 have the same 22 fingers, so the width on x is the same in
* both ranges and M1's Vds, bias and match stay put. With the 10 fingers
* of M2 the step is 20*log10(32/10) = 10.1 dB.
XM2s   out   vsh   x     vss   sg13_lv_nmos  w=110u   l=0.13u  ng=22
XM3    vdump vst   x     vss   sg13_lv_nmos  w=110u   l=0.13u  ng=22

* driver supply
* The inverters run from vsth and never from vcas, because charging a gate
* filter from the vcas decoupling would pull the cascode gate down on a
* switch. Nothing draws DC current from vsth, vsh or vst, so both gates sit
* at vdd like vcas.
* 1.0 kohm and 3.0 pF, Rs*Cs = 3 ns
* Cs is the inverters' local supply. The gate filters behind the inverters
* (20 ns) set the ripple on vsh and vst, so vsth needs no slower pole, and
* Rs refills Cs within a few ns while a 4.4 pF gate filter charges.
XRs    vdd   vsth  vss         rppd          w=1u     l=3.6u
XCs    vsth  vss               cap_cmim      w=44.7u  l=44.7u

* range inverters
* PMOS twice the NMOS width for a threshold near mid-supply
XMn1   lgb   lg    vss   vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1
XMp1   lgb   lg    vsth  vsth  sg13_lv_pmos  w=2u     l=0.13u  ng=1
XMn2   drv   lgb   vss   vss   sg13_lv_nmos  w=2u     l=0.13u  ng=1
XMp2   drv   lgb   vsth  vsth  sg13_lv_pmos  w=4u     l=0.13u  ng=1

* gate filters
* Each has the 20 ns of the vcas filter and 0.2 pF a finger like it, so
* supply ripple moves the three cascode gates together, and the gates
* stay AC grounds against the Cgd of their fingers.
* 4.5 kohm and 4.4 pF on vsh (lgb: vsth in high gain, 0 V in low gain)
XRh    lgb   vsh   vss         rppd          w=1u     l=17.2u
XCh    vsh   vss               cap_cmim      w=54.1u  l=54.1u
* 4.5 kohm and 4.4 pF on vst (drv: 0 V in high gain, vsth in low gain)
XRf    drv   vst   vss         rppd          w=1u     l=17.2u
XCf    vst   vss               cap_cmim      w=54.1u  l=54.1u

.ends steer
