follower_dc    the source follower's transfer with its sink
* Two cores share the swept drain node out. One has so held at vso0 (its
* transconductance), the other drives 50 ohm returned to vso0 (its
* large-signal curve, clipped where the sink current runs out).

* supply, reference, range pin
Vdd    vdd    0     {vdd}
Iref1  0      iref1 dc 50u
Rsh1   iref1  0     1Meg
Iref2  0      iref2 dc 50u
Rsh2   iref2  0     1Meg
Vlg    lgd    0     dc {low_gain*vdd}
Rlg    lgd    lg    1k
Vlg2   lg2d  0     dc {third*vdd}
Rlg2   lg2d  lg2   1k
Ven    en    0     dc {vdd}

* held nodes
Vg     g      0      dc {vg0}
Vs     src    0      dc {vsrc0}
Vobias obias  0      dc {vout0}
Vdrain out    obias  dc 0

* shorted and loaded outputs
Vshort so1    0      dc {vso0}
Rload  so2    sref   50
Vsref  sref   0      dc {vso0}

X1  g  src  out  so1  lg  lg2  en  iref1  vdd  0  lna_core
X2  g  src  out  so2  lg  lg2  en  iref2  vdd  0  lna_core

* KLU gives the figures of SPARSE to five digits in a third of the time
.options klu
.control
set wr_singlescale
set wr_vecnames
dc Vdrain -1.2 1.2 2m
let short_a = i(Vshort)
let load_v = v(so2)
wrdata follower_dc.txt short_a load_v
.endc
.end
