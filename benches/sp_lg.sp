sp_lg    S-parameters of lna2g4 in the low-gain range
.include ../ip/lna_top.sp
.include rfin_pad.sp
.param vdd=1.2

* supply, reference, range pin
Vdd    vdd   0     {vdd}
Iref   0     iref  dc 50u
Rshunt iref  0     1Meg
Vlg    lgd   0     dc {vdd}
Rlg    lgd   lg    1k
Vlg2   lg2   0     dc 0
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
sp dec 40 0.1G 10G
let Rbase = 50
wrs2p sp_wide.s2p
sp lin 9 2.40G 2.48G
let Rbase = 50
wrs2p sp_band.s2p
.endc
.end
