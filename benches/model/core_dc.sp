core_dc    M1's current against its gate and source voltages
* Each node is held at its operating point (vg0, vsrc0, vout0 from core_op)
* by a bias source with a swept offset source in series.

* supply, reference, range pin
Vdd    vdd   0     {vdd}
Iref   0     iref  dc 50u
Rshunt iref  0     1Meg
Vlg    lgd   0     dc {low_gain*vdd}
Rlg    lgd   lg    1k
Vlg2   lg2d  0     dc {third*vdd}
Rlg2   lg2d  lg2   1k
Ven    en    0     dc {vdd}

* held nodes
Vgbias   gbias  0      dc {vg0}
Vgate    g      gbias  dc 0
Vsbias   sbias  0      dc {vsrc0}
Vsource  src    sbias  dc 0
Vobias   obias  0      dc {vout0}
Vdrain   out    obias  dc 0

Xcore  g  src  out  so  lg  lg2  en  iref  vdd  0  lna_core

* KLU gives the figures of SPARSE to five digits in a third of the time
.options klu
.control
set wr_singlescale
set wr_vecnames
dc Vgate -0.8 0.8 2m
let m1_a = i(Vsource)
let out_a = -i(Vdrain)
let gate_a = -i(Vgate)
wrdata core_dc_gate.txt m1_a out_a gate_a
dc Vsource -0.02 0.02 1m
let m1_a = i(Vsource)
wrdata core_dc_source.txt m1_a
.endc
.end
