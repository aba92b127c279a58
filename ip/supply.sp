* ==========================================================================
* supply.sp    dump node and supply decoupling of the core
* ==========================================================================
.subckt supply vdump vdd vss

* dump node
* Two RC sections of 30 ohm and 10 pF. The DC drop is about 0.14 V at the
* third range's 2.3 mA, which keeps M3's drain 0.35 V above x at the fast
* and hot crossings, where 50 ohm sections left 0.30 V. The share of the
* dumped current that reaches vdd is about 1/(wRC)^2, 5 % at 2.44 GHz.
XRd1   vdd   vdm   vss         rppd          w=10u    l=0.9u
XRd2   vdm   vdump vss         rppd          w=10u    l=0.9u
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
