* ==========================================================================
* sf_buffer.sp    source follower and sink for the 50 ohm output
* ==========================================================================
.subckt sf_buffer out so nb tail en vdd vss

* follower, 50 x 5u / 0.13u
* 250u gives gm/ID = 11.2 S/V at 3.6 mA (tt), so gm*50 ohm is about 2.
* Single rfmode=1 fingers, not one ng=50 instance, because the drawn core is simulated
* finger by finger and ng=50 reads about 20 % less Cin (242 fF here at tt).
* The input shows about -6 kohm in parallel at 2.44 GHz (capacitive load on so), which
* Rp of the load must outweigh.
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

* sink, 35 x 5u / 1u
* Each finger mirrors the one-finger diode on nb (100 uA, rfmode off like it), so 35
* fingers sink 3.5 mA for an output IP3 of +6 dBm. At L = 1 um the sink's output
* conductance, which moves with the output swing, adds less third-order current to so,
* and the 35:1 ratio holds closer at ss_cold, where so sits 0.17 V below nb. That gave
* +0.5 dB of high-gain IIP3 at tt, ss_cold and ff_cold against L = 0.5 um (schematic);
* 1.5 um and 2 um lost it again at ss_hot, where Vdsat grows.
XM5_01  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_02  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_03  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_04  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_05  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_06  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_07  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_08  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_09  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_10  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_11  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_12  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_13  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_14  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_15  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_16  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_17  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_18  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_19  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_20  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_21  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_22  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_23  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_24  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_25  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_26  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_27  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_28  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_29  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_30  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_31  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_32  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_33  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_34  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1
XM5_35  so   nb   tail vss  sg13_lv_nmos  w=5u  l=1u     ng=1

* sink switch, 7 x 50u / 0.13u
* Off in power-down, it stacks M5 under so, which M4 holds near vdd, and
* cuts M5's leakage. 350 um drops under 10 mV at the 3.6 mA. M5r's source
* sits on tail as well, so the replica sees exactly the sink's drop.
XMs5_1  tail en   vss  vss  sg13_lv_nmos  w=50u l=0.13u  ng=10
XMs5_2  tail en   vss  vss  sg13_lv_nmos  w=50u l=0.13u  ng=10
XMs5_3  tail en   vss  vss  sg13_lv_nmos  w=50u l=0.13u  ng=10
XMs5_4  tail en   vss  vss  sg13_lv_nmos  w=50u l=0.13u  ng=10
XMs5_5  tail en   vss  vss  sg13_lv_nmos  w=50u l=0.13u  ng=10
XMs5_6  tail en   vss  vss  sg13_lv_nmos  w=50u l=0.13u  ng=10
XMs5_7  tail en   vss  vss  sg13_lv_nmos  w=50u l=0.13u  ng=10

.ends
