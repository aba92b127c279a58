core_ac    small-signal admittances of lna_core at its operating point
* Five cores, each driven at one port with the others held: the gate
* (y_gate, y_source_gate into the held source, y_m1 into the held drain),
* the source (y_gate_source, y_source), the drain node out (y_out, with the
* follower loaded by c_out and 50 ohm), the follower into a short
* (y_follower) and the follower's output (y_so). Every y is the current
* into the core per volt. Three grids: the difference frequencies of the
* two-tone and blocker tests, the band with the blocker, and twice the band.

* supply, range pin
Vdd    vdd    0     {vdd}
Vlg    lgd    0     dc {low_gain*vdd}
Rlg    lgd    lg    1k
Vlg2   lg2d  0     dc {third*vdd}
Rlg2   lg2d  lg2   1k
Ven    en    0     dc {vdd}

* gate driven
Iref1  0      iref1 dc 50u
Rsh1   iref1  0     1Meg
Vg1    g1     0     dc {vg0} ac 1
Vs1    s1     0     dc {vsrc0}
Vo1    o1     0     dc {vout0}
Cl1    so1    l1    {c_out}
Rl1    l1     0     50
X1  g1  s1  o1  so1  lg  lg2  en  iref1  vdd  0  lna_core

* drain node driven
Iref2  0      iref2 dc 50u
Rsh2   iref2  0     1Meg
Vg2    g2     0     dc {vg0}
Vs2    s2     0     dc {vsrc0}
Vo2    o2     0     dc {vout0} ac 1
Cl2    so2    l2    {c_out}
Rl2    l2     0     50
X2  g2  s2  o2  so2  lg  lg2  en  iref2  vdd  0  lna_core

* follower into a short
Iref3  0      iref3 dc 50u
Rsh3   iref3  0     1Meg
Vg3    g3     0     dc {vg0}
Vs3    s3     0     dc {vsrc0}
Vo3    o3     0     dc {vout0} ac 1
Vso3   so3    0     dc {vso0}
X3  g3  s3  o3  so3  lg  lg2  en  iref3  vdd  0  lna_core

* follower output driven
Iref4  0      iref4 dc 50u
Rsh4   iref4  0     1Meg
Vg4    g4     0     dc {vg0}
Vs4    s4     0     dc {vsrc0}
Vo4    o4     0     dc {vout0}
Vso4   so4    0     dc {vso0} ac 1
X4  g4  s4  o4  so4  lg  lg2  en  iref4  vdd  0  lna_core

* source driven
Iref5  0      iref5 dc 50u
Rsh5   iref5  0     1Meg
Vg5    g5     0     dc {vg0}
Vs5    s5     0     dc {vsrc0} ac 1
Vo5    o5     0     dc {vout0}
Cl5    so5    l5    {c_out}
Rl5    l5     0     50
X5  g5  s5  o5  so5  lg  lg2  en  iref5  vdd  0  lna_core

* KLU gives the figures of SPARSE to five digits in a third of the time
.options klu
.control
set wr_singlescale
set wr_vecnames
ac lin 8 10Meg 80Meg
let y_gate = -i(Vg1)
let y_source_gate = -i(Vs1)
let y_gate_source = -i(Vg5)
let y_source = -i(Vs5)
let y_m1 = -i(Vo1)
let y_out = -i(Vo2)
let y_follower = i(Vso3)
let y_so = -i(Vso4)
wrdata core_ac_low.txt y_gate y_source_gate y_gate_source y_source y_m1 y_out y_follower y_so
ac lin 17 2.40G 2.56G
let y_gate = -i(Vg1)
let y_source_gate = -i(Vs1)
let y_gate_source = -i(Vg5)
let y_source = -i(Vs5)
let y_m1 = -i(Vo1)
let y_out = -i(Vo2)
let y_follower = i(Vso3)
let y_so = -i(Vso4)
wrdata core_ac_band.txt y_gate y_source_gate y_gate_source y_source y_m1 y_out y_follower y_so
ac lin 17 4.80G 5.12G
let y_gate = -i(Vg1)
let y_source_gate = -i(Vs1)
let y_gate_source = -i(Vg5)
let y_source = -i(Vs5)
let y_m1 = -i(Vo1)
let y_out = -i(Vo2)
let y_follower = i(Vso3)
let y_so = -i(Vso4)
wrdata core_ac_double.txt y_gate y_source_gate y_gate_source y_source y_m1 y_out y_follower y_so
.endc
.end
