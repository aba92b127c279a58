* ==========================================================================
* bias.sp    reference mirrors, M1 and M5 replicas, cascode gate
* ==========================================================================
.subckt bias iref g vcas nb tail en enb vdd vss

* enable inverter, on vdd
XMen   enb   en    vss   vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1
XMep   enb   en    vdd   vdd   sg13_lv_pmos  w=2u     l=0.13u  ng=1

* reference diode
* Two 25 uA units take the 50 uA reference. L is 4 um because the drain of
* the copy swings 0.4 to 0.73 V with vdd, and at L = 1 um that moved the
* copy by 11 %, at 4 um by about 4 %.
XM6a   iref  iref  vss   vss   sg13_lv_nmos  w=4u   l=4u     ng=1
XM6b   iref  iref  vss   vss   sg13_lv_nmos  w=4u   l=4u     ng=1

* copy into the PMOS diode
* one unit, 25 uA, so the PMOS side costs half the reference
XM7    copy  iref  vss   vss   sg13_lv_nmos  w=4u   l=4u     ng=1
XM8    pb    pb    vdd   vdd   sg13_lv_pmos  w=16u  l=2u     ng=1

* power-down switches of the PMOS side
* The switch sits in M7's drain and never in M6's source, because M6 must
* give the reference a path while vdd is still low (iref stays below 1.32 V).
* 40u/0.13u stays under 10 mV at 25 uA, although its source sits at pb
* (0.41 to 0.74 V) and leaves it little overdrive.
XMs7   pb    en    copy  vss   sg13_lv_nmos  w=40u    l=0.13u  ng=4
* pull-up, holds every PMOS copy off
XMpb   pb    en    vdd   vdd   sg13_lv_pmos  w=1u     l=0.13u  ng=1

* PMOS copies to the M1 replica
* five units, 125 uA, one twentieth of M1's 2.5 mA
* 16u/2u units moderately inverted, 1.7 % over 0.33 V of drain swing
XM9a   rd    pb    vdd   vdd   sg13_lv_pmos  w=16u  l=2u     ng=1
XM9b   rd    pb    vdd   vdd   sg13_lv_pmos  w=16u  l=2u     ng=1
XM9c   rd    pb    vdd   vdd   sg13_lv_pmos  w=16u  l=2u     ng=1
XM9d   rd    pb    vdd   vdd   sg13_lv_pmos  w=16u  l=2u     ng=1
XM9e   rd    pb    vdd   vdd   sg13_lv_pmos  w=16u  l=2u     ng=1

* M1 replica
* Three M1 fingers (125 uA, 1/20 of M1's 60 fingers at 2.5 mA) under a
* cascode copy at the current density of the 32 conducting cascode
* fingers (8 um at 125 uA against 160 um at 2.5 mA). The gate is taken
* from the copy's drain, so the stack forms the diode. That drain sits at
* M1's Vgs, so the copy works in triode and rx sits 0.03 to 0.24 V below
* x over the corners.
XM2r   rd    vcas  rx    vss   sg13_lv_nmos  w=8u  l=0.13u  ng=2
XM1ra  rx    rd    vss   vss   sg13_lv_nmos  w=5u   l=0.13u  ng=1  rfmode=1
XM1rb  rx    rd    vss   vss   sg13_lv_nmos  w=5u   l=0.13u  ng=1  rfmode=1
XM1rc  rx    rd    vss   vss   sg13_lv_nmos  w=5u   l=0.13u  ng=1  rfmode=1

* replica decoupling
* 1 pF (65 ohm at 2.44 GHz) keeps the noise of the mirrors off Rb
XCr    rd    vss               cap_cmim      w=25.8u  l=25.8u

* gate resistor Rb
* 7.5 kohm, so Rb*(Cin + Ct) is 44 ns with 5.9 pF at the gate
XRb    rd    g     vss         rppd          w=1u     l=28.6u

* replica pull-down, holds M1 off through Rb
* minimum width, it only discharges Cr and the gate of M1
XMrd   rd    enb   vss   vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1

* PMOS copies to the M5 diode
* four units, 100 uA
XM10a  nb    pb    vdd   vdd   sg13_lv_pmos  w=16u  l=2u     ng=1
XM10b  nb    pb    vdd   vdd   sg13_lv_pmos  w=16u  l=2u     ng=1
XM10c  nb    pb    vdd   vdd   sg13_lv_pmos  w=16u  l=2u     ng=1
XM10d  nb    pb    vdd   vdd   sg13_lv_pmos  w=16u  l=2u     ng=1

* M5 replica
* one M5 finger at 100 uA, so the 35 fingers of M5 take 3.5 mA
* Its source shares M5's tail above the sink switch, so the 35:1 ratio
* holds through the switch's drop.
XM5r   nb    nb    tail  vss   sg13_lv_nmos  w=5u   l=1u     ng=1


* nb pull-down, holds M5 off
* minimum width, it only discharges nb
XMnb   nb    enb   vss   vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1

* cascode gate
* 10 kohm and 2 pF (33 ohm at 2.44 GHz), no DC current, so vcas is vdd
XRc    rctop vcas  vss         rppd          w=1u     l=38.2u
XCc    vcas  vss               cap_cmim      w=36.5u  l=36.5u

* cascode gate in power-down
* vcas is pulled low to stack M1 under its cascode, and the top of Rc is
* switched off at the same time, so no DC current flows in power-down.
* Both carry no DC current when on, so 2u and 1u at minimum length suffice.
XMrc   rctop enb   vdd   vdd   sg13_lv_pmos  w=2u     l=0.13u  ng=1
XMvc   vcas  enb   vss   vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1

.ends bias
