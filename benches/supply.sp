supply    lna2g4 behind a supply line against an ideal supply, every range
.include ../ip/lna_top.sp
.include rfin_pad.sp
.param vdd=1.2
.param low_gain=0
.param third=0
.param line=0

* supply behind its line
* A bond wire and its pad, 1 nH and 0.2 ohm. The ideal case keeps 1 fH and
* 1 uohm in place, so both cases share one netlist and one mismatch sample.
Vdd    vsup  0     {vdd}
Rline  vsup  vl    {0.2*line + 1u}
Lline  vl    vdd   {1n*line + 1f}

* reference, range pins, enable
* The pins are driven from the ideal supply, as a system would drive them.
* The third range holds lg at vdd, so the second step moves lg2 alone.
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
* high gain
sp lin 9 2.40G 2.48G
let Rbase = 50
wrs2p high_ideal.s2p
alterparam line=1
reset
sp lin 9 2.40G 2.48G
let Rbase = 50
wrs2p high_line.s2p
sp dec 40 0.1G 10G
let Rbase = 50
wrs2p high_line_wide.s2p

* low gain
alterparam low_gain=1
alterparam line=0
reset
sp lin 9 2.40G 2.48G
let Rbase = 50
wrs2p low_ideal.s2p
alterparam line=1
reset
op
let low_headroom = v(xdut.xcore.vdump) - v(xdut.xcore.x)
set low_headroom = $&low_headroom
sp lin 9 2.40G 2.48G
let Rbase = 50
wrs2p low_line.s2p
sp dec 40 0.1G 10G
let Rbase = 50
wrs2p low_line_wide.s2p

* third range
alterparam third=1
alterparam line=0
reset
sp lin 9 2.40G 2.48G
let Rbase = 50
wrs2p third_ideal.s2p
alterparam line=1
reset
op
let third_headroom = v(xdut.xcore.vdump) - v(xdut.xcore.x)
set third_headroom = $&third_headroom
sp lin 9 2.40G 2.48G
let Rbase = 50
wrs2p third_line.s2p
sp dec 40 0.1G 10G
let Rbase = 50
wrs2p third_line_wide.s2p

* dump node headroom, M3's drain above x, the lower of the two ranges
let low_headroom = $low_headroom
let third_headroom = $third_headroom
let dump_headroom_v = low_headroom + (third_headroom - low_headroom)*(third_headroom lt low_headroom)
print dump_headroom_v
.endc
.end
