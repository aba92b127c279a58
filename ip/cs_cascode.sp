* ==========================================================================
* cs_cascode.sp    degenerated input device M1 and fixed cascode M2
* ==========================================================================
.subckt cs_cascode g src x out vcas vss

* input device M1
* gm/ID step 14 of lna/sizing.csv (63 fingers), rounded to 60 fingers of
* 5 um (300 um at 2.5 mA) so that a 3-finger replica at 125 uA sets it.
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
XM1_21  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_22  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_23  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_24  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_25  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_26  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_27  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_28  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_29  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_30  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_31  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_32  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_33  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_34  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_35  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_36  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_37  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_38  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_39  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_40  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_41  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_42  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_43  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_44  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_45  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_46  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_47  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_48  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_49  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_50  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_51  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_52  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_53  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_54  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_55  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_56  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_57  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_58  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_59  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM1_60  x  g  src  vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1

* fixed cascode group M2
* Three fingers of the M1 unit, which alone feed out in the third range.
* The other seven of the ten that feed out in low gain are M2a in steer.
* Its gate vcas is shared with the replica's copy only.
XM2  out  vcas  x  vss  sg13_lv_nmos  w=15u  l=0.13u  ng=3

* gate-source capacitor Cex
* 0.4 pF, fixed through the sizing sweep, adds to Cgs so Lg and its loss
* stay small
XCex  g  src  cap_cmim  w=16.3u  l=16.3u

.ends
