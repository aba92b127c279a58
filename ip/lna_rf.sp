* ==========================================================================
* lna_rf.sp    RF capacitors and the tank's shunt loss of lna2g4
* ==========================================================================
* Drawn beside lna_core by layout/rf.py. A cap_cmim names its top plate
* (TopMetal1) first and its bottom plate (Metal5) second. The bottom plate
* carries about 7 aF/um^2 to the substrate, so each goes to the node that
* tolerates it: Ct's to vdd, Cin's to rfin, Cout's to rfout.
.subckt lna_rf rfin gi out so rfout vdd vss

* input coupling
* 5 pF, 13 ohm at 2.44 GHz in series with the 50 ohm source, part of the
* resonance with Lg + Ls. Bottom plate on rfin (about 31 fF), the 50 ohm
* side, away from M1's gate.
XCin   gi    rfin   cap_cmim  w=57.7u  l=57.7u

* output coupling
* 5 pF, 13 ohm at 2.44 GHz against the 50 ohm load. Bottom plate on rfout,
* where its 31 fF is 2.1 kohm beside the load.
XCout  so    rfout  cap_cmim  w=57.7u  l=57.7u

* tank capacitor
* Tunes Ld (4 nH) with the drains of M2 and M2s, M4's gate and the
* extracted out net to 2.44 GHz, centred at ss_hot, where S21 has the
* least margin. Bottom plate on vdd, the tank's AC ground.
XCt    out   vdd    cap_cmim  w=20.5u  l=20.5u

* tank's shunt loss
* 0.49 kohm at 27 C (0.39 at -40 C, 0.58 at 85 C) beside Ld's own loss.
* It spends the gain beyond 1 dB over the limit at ss_hot_fastrc, where
* S21 has the least margin, so the follower's IP3 refers to a higher
* input level. rsil (+3100 ppm/K) where rppd is nearly flat, so that Rp
* follows Ld's loss up at 85 C and down at -40 C and the gain holds
* flatter over temperature. Two legs of 16.8 um fit below Ct.
XRpa   out   rpm    vss  rsil  w=0.5u  l=16.8u
XRpb   rpm   vdd    vss  rsil  w=0.5u  l=16.8u

.ends
