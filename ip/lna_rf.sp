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
* About 0.55 kohm against 0.49 kohm of Ld's own loss. It spends the spare
* gain of the extracted core, so S21 is near 15.5 dB at tt and 15.1 dB at
* ss_hot, and the buffer's IP3 refers to a higher input level.
XRp    out   vdd    vss  rppd  w=2u  l=4u

.ends
