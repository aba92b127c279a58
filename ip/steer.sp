* ==========================================================================
* steer.sp    gain-steering cascode and its range driver
* ==========================================================================
.subckt steer x lg vdd vss

* steering cascode
XM3    vdd  vst  x    vss  sg13_lv_nmos  w=110u  l=0.13u  ng=22

* driver supply
XRs    vdd  vsth vss       rppd          w=1u    l=3.6u
XCs    vsth vss            cap_cmim      w=44.7u l=44.7u

* range inverters
XMn1   lgb  lg   vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMp1   lgb  lg   vsth vsth sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMn2   drv  lgb  vss  vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1
XMp2   drv  lgb  vsth vsth sg13_lv_pmos  w=4u    l=0.13u  ng=1

* gate filter
XRf    drv  vst  vss       rppd          w=1u    l=11.3u
XCf    vst  vss            cap_cmim      w=31.6u l=31.6u

.ends steer
