* ==========================================================================
* supply.sp    dump node of the switched cascodes
* ==========================================================================
.subckt supply vdump vdd vss

* dump node
* 100 ohm and 10 pF keep the dumped RF current off vdd
XRd    vdd   vdump vss         rppd          w=10u    l=3u
XCd    vdump vss               cap_cmim      w=81.6u  l=81.6u

.ends supply
