* ==========================================================================
* sf_buffer.sp    source follower and sink for the 50 ohm output
* ==========================================================================
.subckt sf_buffer out so nb vdd vss

* follower M4, 50 fingers of 5u x 0.13u
* 250u total puts gm/ID at about 11.5 S/V with 3.5 mA (gm about 40 mS, gm*50 ohm = 2).
* Single rfmode=1 fingers rather than one ng=50 instance, because the drawn core is
* simulated finger by finger and ng=50 reads about 25 % less gate capacitance.
XM4_01  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_02  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_03  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_04  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_05  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_06  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_07  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_08  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_09  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_10  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_11  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_12  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_13  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_14  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_15  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_16  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_17  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_18  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_19  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_20  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_21  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_22  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_23  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_24  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_25  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_26  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_27  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_28  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_29  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_30  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_31  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_32  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_33  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_34  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_35  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_36  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_37  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_38  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_39  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_40  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_41  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_42  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_43  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_44  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_45  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_46  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_47  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_48  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_49  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1
XM4_50  vdd  out  so   vss  sg13_lv_nmos  w=5u  l=0.13u  ng=1  rfmode=1

* sink M5, 35 fingers of 5u x 0.5u
* Each finger copies the single-finger diode on nb at 100 uA, so 35 give 3.5 mA,
* the current that lifts the output IP3 to about +6 dBm. Keep rfmode off to match the diode.
XM5_01  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_02  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_03  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_04  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_05  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_06  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_07  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_08  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_09  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_10  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_11  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_12  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_13  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_14  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_15  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_16  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_17  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_18  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_19  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_20  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_21  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_22  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_23  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_24  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_25  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_26  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_27  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_28  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_29  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_30  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_31  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_32  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_33  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_34  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1
XM5_35  so   nb   vss  vss  sg13_lv_nmos  w=5u  l=0.5u   ng=1

.ends
