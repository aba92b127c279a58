* ==========================================================================
* steer.sp    switched cascode pairs and their range driver
* ==========================================================================
.subckt steer x out vdump lg lg2 enb vdd vss

* pair of 22
* M2s and M3 have the same 22 fingers, so the width on x is the same in
* every range and M1's Vds, bias and match stay put. M2s feeds out in high
* gain only.
XM2s   out    vsh    x      vss    sg13_lv_nmos  w=110u   l=0.13u  ng=22
XM3    vdump  vst    x      vss    sg13_lv_nmos  w=110u   l=0.13u  ng=22

* pair of seven
* Seven of M2's ten fingers, so out has 32, 10 and 3 fingers in the three
* ranges and 32 fingers conduct on x in each. The width ratios are 32/10
* and 10/3. The third-range step simulates about 1 dB below 10/3
* (10.5 dB) at tt, because three conducting fingers load the tank less
* than ten (about 0.5 dB) and the drop across the dump resistor shifts
* current to out (about 0.2 dB). M2a feeds out unless lg2 is set.
XM2a   out    vah    x      vss    sg13_lv_nmos  w=35u    l=0.13u  ng=7
XM3a   vdump  vat    x      vss    sg13_lv_nmos  w=35u    l=0.13u  ng=7

* driver supply
* The gates run from vsth and never from vcas, because charging a gate
* filter from the vcas decoupling would pull the cascode gate down on a
* switch. Nothing draws DC current from vsth or the four gate nodes, so
* the conducting gates sit at vdd like vcas.
* 1.0 kohm and 3.0 pF, Rs*Cs = 3 ns
* Cs is the gates' local supply. The gate filters behind them (20 ns) set
* the ripple on the cascode gates, so vsth needs no slower pole, and Rs
* refills Cs within a few ns while a 4.4 pF gate filter charges.
XRs    vdd    vsth   vss           rppd          w=1u     l=3.6u
XCs    vsth   vss                  cap_cmim      w=44.7u  l=44.7u

* range decode for the pair of 22
* hg is high in high gain only. NOR PMOS twice the inverter's PMOS, as
* two are in series.
XMn1a  hg     lg     vss    vss    sg13_lv_nmos  w=1u     l=0.13u  ng=1
XMn1b  hg     lg2    vss    vss    sg13_lv_nmos  w=1u     l=0.13u  ng=1
XMp1a  hgp    lg     vsth   vsth   sg13_lv_pmos  w=4u     l=0.13u  ng=1
XMp1b  hg     lg2    hgp    vsth   sg13_lv_pmos  w=4u     l=0.13u  ng=1

* PMOS twice the NMOS width for a threshold near mid-supply
XMn2   hgb    hg     vss    vss    sg13_lv_nmos  w=1u     l=0.13u  ng=1
XMp2   hgb    hg     vsth   vsth   sg13_lv_pmos  w=2u     l=0.13u  ng=1

* delay for the pair of seven
* The pair of seven follows the pair of 22 by about 60 ns in both
* directions, so the pair of 22 always turns over while ten fingers
* conduct. Crossing together between high gain and the third range, the
* pairs leave M2's three fingers to carry most of M1's current, and x fell
* to 0.22 V at ss_hot against 0.32 V with the delay.
* 41 kohm and 2.1 pF, 87 ns, so the delayed edge crosses mid-supply after
* 60 ns (63 to 66 ns at tt, 78 to 82 ns at the ss corners)
XMn3   lg2b   lg2    vss    vss    sg13_lv_nmos  w=1u     l=0.13u  ng=1
XMp3   lg2b   lg2    vsth   vsth   sg13_lv_pmos  w=2u     l=0.13u  ng=1
XRdl   lg2b   lg2d   vss           rppd          w=1u     l=160u
XCdl   lg2d   vss                  cap_cmim      w=37.4u  l=37.4u

* restoring inverters
* lg2s follows lg2 and lg2r follows its inverse, both 60 ns late
XMn4   lg2s   lg2d   vss    vss    sg13_lv_nmos  w=1u     l=0.13u  ng=1
XMp4   lg2s   lg2d   vsth   vsth   sg13_lv_pmos  w=2u     l=0.13u  ng=1
XMn5   lg2r   lg2s   vss    vss    sg13_lv_nmos  w=1u     l=0.13u  ng=1
XMp5   lg2r   lg2s   vsth   vsth   sg13_lv_pmos  w=2u     l=0.13u  ng=1

* gate drivers, gated by enb
* Each is a NOR with enb, so every cascode gate falls to 0 V in power-down
* and M1 sits under an off stack. NMOS 2u and a series PMOS pair of 8u,
* a few hundred ohms against the 4.5 kohm and 14 kohm of the filters.
* drvsh: vsth in high gain
XMn6a  drvsh  hgb    vss    vss    sg13_lv_nmos  w=2u     l=0.13u  ng=1
XMn6b  drvsh  enb    vss    vss    sg13_lv_nmos  w=2u     l=0.13u  ng=1
XMp6a  drvshp enb    vsth   vsth   sg13_lv_pmos  w=8u     l=0.13u  ng=1
XMp6b  drvsh  hgb    drvshp vsth   sg13_lv_pmos  w=8u     l=0.13u  ng=1
* drvst: vsth in the low-gain and third ranges
XMn7a  drvst  hg     vss    vss    sg13_lv_nmos  w=2u     l=0.13u  ng=1
XMn7b  drvst  enb    vss    vss    sg13_lv_nmos  w=2u     l=0.13u  ng=1
XMp7a  drvstp enb    vsth   vsth   sg13_lv_pmos  w=8u     l=0.13u  ng=1
XMp7b  drvst  hg     drvstp vsth   sg13_lv_pmos  w=8u     l=0.13u  ng=1
* drvah: vsth unless lg2 is set
XMn8a  drvah  lg2s   vss    vss    sg13_lv_nmos  w=2u     l=0.13u  ng=1
XMn8b  drvah  enb    vss    vss    sg13_lv_nmos  w=2u     l=0.13u  ng=1
XMp8a  drvahp enb    vsth   vsth   sg13_lv_pmos  w=8u     l=0.13u  ng=1
XMp8b  drvah  lg2s   drvahp vsth   sg13_lv_pmos  w=8u     l=0.13u  ng=1
* drvat: vsth in the third range
XMn9a  drvat  lg2r   vss    vss    sg13_lv_nmos  w=2u     l=0.13u  ng=1
XMn9b  drvat  enb    vss    vss    sg13_lv_nmos  w=2u     l=0.13u  ng=1
XMp9a  drvatp enb    vsth   vsth   sg13_lv_pmos  w=8u     l=0.13u  ng=1
XMp9b  drvat  lg2r   drvatp vsth   sg13_lv_pmos  w=8u     l=0.13u  ng=1

* gate filters
* Each has the 20 ns of the vcas filter and 0.2 pF a finger like it, so
* supply ripple moves the cascode gates together, and the gates stay AC
* grounds against the Cgd of their fingers.
* 4.5 kohm and 4.4 pF on vsh and vst
XRh    drvsh  vsh    vss           rppd          w=1u     l=17.2u
XCh    vsh    vss                  cap_cmim      w=54.1u  l=54.1u
XRf    drvst  vst    vss           rppd          w=1u     l=17.2u
XCf    vst    vss                  cap_cmim      w=54.1u  l=54.1u
* 14.2 kohm and 1.4 pF on vah and vat
XRah   drvah  vah    vss           rppd          w=1u     l=55u
XCah   vah    vss                  cap_cmim      w=30.5u  l=30.5u
XRat   drvat  vat    vss           rppd          w=1u     l=55u
XCat   vat    vss                  cap_cmim      w=30.5u  l=30.5u

.ends steer
