* ==========================================================================
* supply.sp    dump node and supply decoupling of the core
* ==========================================================================
.subckt supply vdump vdd vss

* dump node
* Two RC sections of 50 ohm and 10 pF in place of one of 100 ohm and 10 pF.
* The DC drop is the same (about 0.24 V at the third range's 2.3 mA), and
* the share of the dumped current that reaches vdd falls from about 6 % to
* 2 %, which the third range needs because 29 fingers dump against 3 on
* the load.
XRd1   vdd   vdm   vss         rppd          w=10u    l=1.75u
XRd2   vdm   vdump vss         rppd          w=10u    l=1.75u
* 5 pF units, square, below the PCell's 8 pF
XCd1   vdm   vss               cap_cmim      w=57.7u  l=57.7u
XCd2   vdm   vss               cap_cmim      w=57.7u  l=57.7u
XCd3   vdump vss               cap_cmim      w=57.7u  l=57.7u
XCd4   vdump vss               cap_cmim      w=57.7u  l=57.7u

* supply bank, 40 pF
* Takes the 15 ohm of a 1 nH bond wire to about 1.5 ohm at 2.44 GHz. About
* 20 pF held high gain but left the step from low gain to the third
* range about 0.5 dB off with the wire.
XCb1   vdd   vss               cap_cmim      w=57.7u  l=57.7u
XCb2   vdd   vss               cap_cmim      w=57.7u  l=57.7u
XCb3   vdd   vss               cap_cmim      w=57.7u  l=57.7u
XCb4   vdd   vss               cap_cmim      w=57.7u  l=57.7u
XCb5   vdd   vss               cap_cmim      w=57.7u  l=57.7u
XCb6   vdd   vss               cap_cmim      w=57.7u  l=57.7u
XCb7   vdd   vss               cap_cmim      w=57.7u  l=57.7u
XCb8   vdd   vss               cap_cmim      w=57.7u  l=57.7u

* bank damping, 5 ohm and 10 pF
* The bank resonates with the wire near 0.7 GHz. 5 ohm is sqrt(L/C) of
* 1 nH and 40 pF, which keeps K and |Delta| in bounds through it.
XRm    vdd   vbm   vss         rppd          w=40u    l=0.5u
XCm1   vbm   vss               cap_cmim      w=57.7u  l=57.7u
XCm2   vbm   vss               cap_cmim      w=57.7u  l=57.7u

.ends supply
