* ==========================================================================
* cs_cascode.sp    degenerated input device M1 and cascode M2
* ==========================================================================
.subckt cs_cascode g src x out vcas vss

* input device M1
* 20 single fingers of 5 um, 100 um at 2.5 mA, gm/ID about 10 at tt.
* Each finger is its own rfmode=1 instance, so its gate resistance and
* noise are simulated as in the extracted core, and none shares a
* mismatch sample.
XM1_01  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_02  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_03  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_04  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_05  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_06  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_07  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_08  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_09  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_10  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_11  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_12  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_13  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_14  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_15  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_16  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_17  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_18  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_19  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_20  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1

* cascode M2
* 9 fingers of the M1 unit, 56 uA/um at 2.5 mA, wide enough to keep
* x near 0.5 V at tt for M1's headroom
XM2  out  vcas  x  vss  sg13_lv_nmos  w=45u  l=0.13u  ng=9

* gate-source capacitor Cex
* 0.4 pF fixed, adds to Cgs so Lg and its loss stay small
XCex  g  src  cap_cmim  w=16.3u  l=16.3u

.ends
