ip_sp    S-parameters and noise of the whole lna2g4 in one range
* supply, reference, range pin
Vdd    vdd   0     {vdd}
Iref   0     iref  dc 50u
Rshunt iref  0     1Meg
Vlg    lgd   0     dc {low_gain*vdd}
Rlg    lgd   lg    1k
Vlg2   lg2d  0     dc {third*vdd}
Rlg2   lg2d  lg2   1k
Ven    en    0     dc {vdd}

* ports, 50 ohm each
Vp1    rfin   0  dc 0 ac 1 portnum 1 z0 50
Vp2    rfout  0  dc 0 ac 1 portnum 2 z0 50

* the chip's pad and its ESD pair in front of rfin
Xpad   rfin  vdd  0  rfin_pad

Xdut   rfin  rfout  lg  lg2  en  iref  vdd  0  lna_top

* KLU gives the figures of SPARSE to five digits in a third of the time
.options klu
.control
sp lin 17 2.40G 2.56G
let Rbase = 50
wrs2p ip_sp.s2p
.endc
.end
