noise_hg    noise figure of lna2g4 in the high-gain range
.include ../ip/lna_top.sp
.include rfin_pad.sp
.param vdd=1.2

* supply, reference, range pin
Vdd    vdd   0     {vdd}
Iref   0     iref  dc 50u
Rshunt iref  0     1Meg
Vlg    lgd   0     dc 0
Rlg    lgd   lg    1k
Vlg2   lg2   0     dc 0
Ven    en    0     dc {vdd}

* source and load
* Both are noiseless: F is referred to 4kT0Rs with T0 = 290 K afterwards,
* because a noisy source resistor would sit at the corner's temperature.
Vsrc   src    0      dc 0 ac 1
Rsrc   src    rfin   50  noisy=0
Rload  rfout  0      50  noisy=0

* the chip's pad and its ESD pair in front of rfin
Xpad   rfin  vdd  0  rfin_pad

Xdut   rfin  rfout  lg  lg2  en  iref  vdd  0  lna_top

.options sparse
.control
set wr_singlescale
set wr_vecnames
noise v(rfout) Vsrc lin 9 2.40G 2.48G
setplot noise1
wrdata noise_hg.txt inoise_spectrum
.endc
.end
