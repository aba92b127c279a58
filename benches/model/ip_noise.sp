ip_noise    noise of the whole lna2g4 in one range
* supply, reference, range pin
Vdd    vdd   0     {vdd}
Iref   0     iref  dc 50u
Rshunt iref  0     1Meg
Vlg    lgd   0     dc {low_gain*vdd}
Rlg    lgd   lg    1k
Vlg2   lg2d  0     dc {third*vdd}
Rlg2   lg2d  lg2   1k
Ven    en    0     dc {vdd}

* noiseless source and load, as in noise_hg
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
noise v(rfout) Vsrc lin 17 2.40G 2.56G
setplot noise1
wrdata ip_noise.txt inoise_spectrum
.endc
.end
