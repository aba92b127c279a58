* ==========================================================================
* steer.sp    gain-steering cascode and its range driver
* ==========================================================================
.subckt steer x lg vdd vss

* steering cascode
* 23 fingers beside the 9 of M2 split 20*log10(32/9) = 11.0 dB. M1 carries
* 8 to 16 % more current in low gain (tran), so the step is 10.0 to 10.2 dB
* across the band at tt.
XM3    vdd   vst   x     vss   sg13_lv_nmos  w=115u   l=0.13u  ng=23

* driver supply
* The inverters run from vsth and never from vcas, because charging the gate
* filter from the vcas decoupling would pull the cascode gate down on a switch.
* Nothing may draw DC current from vsth or vst: the step moves 0.04 dB for
* every mV that vst sits below vcas.
* 1.0 kohm, Rs*(Cs + Cf) = 4.5 ns
XRs    vdd   vsth  vss         rppd          w=1u     l=3.6u
* 3.0 pF, twice Cf to hold the charge-sharing dip near 0.15 V
XCs    vsth  vss               cap_cmim      w=44.7u  l=44.7u

* range inverters
* PMOS twice the NMOS width for a threshold near mid-supply
XMn1   lgb   lg    vss   vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1
XMp1   lgb   lg    vsth  vsth  sg13_lv_pmos  w=2u     l=0.13u  ng=1
XMn2   drv   lgb   vss   vss   sg13_lv_nmos  w=2u     l=0.13u  ng=1
XMp2   drv   lgb   vsth  vsth  sg13_lv_pmos  w=4u     l=0.13u  ng=1

* gate filter
* 3.0 kohm, Rf*Cf = 4.5 ns
XRf    drv   vst   vss         rppd          w=1u     l=11.3u
* 1.5 pF, 43 ohm at 2.44 GHz
XCf    vst   vss               cap_cmim      w=31.6u  l=31.6u

.ends steer
