iip3_hg    two-tone IIP3 of lna2g4 in the high-gain range
.include ../ip/lna_top.sp
.include rfin_pad.sp
.param vdd=1.2
.param low_gain=0
* -35 dBm available a tone: emf amplitude sqrt(8 * 50 ohm * P)
.param tone={sqrt(8*50*1e-3*pow(10,-3.5))}

* supply, reference, range pin
Vdd    vdd   0     {vdd}
Iref   0     iref  dc 50u
Rshunt iref  0     1Meg
Vlg    lgd   0     dc {low_gain*vdd}
Rlg    lgd   lg    1k
Vlg2   lg2   0     dc 0
Ven    en    0     dc {vdd}

* two tones through 50 ohm, 50 ohm load
V1     t1     0      dc 0 sin(0 {tone} 2.44G)
V2     t2     t1     dc 0 sin(0 {tone} 2.46G)
Rsrc   t2     rfin   50
Rload  rfout  0      50

* the chip's pad and its ESD pair in front of rfin
Xpad   rfin  vdd  0  rfin_pad

Xdut   rfin  rfout  lg  lg2  en  iref  vdd  0  lna_top

.options method=trap reltol=1e-4
* KLU gives the figures of SPARSE to five digits in a third of the time
.options klu
.control
set wr_singlescale
set wr_vecnames
* Trapezoidal at 10 ps reads IIP3 within 0.02 dB of gear at 5 ps (each
* two-tone bench at ss_cold) and of trapezoidal at 2 ps (iip3_lg at
* ss_cold), in half the time of gear at 5 ps. Gear at 10 ps damps the
* tones and is 0.5 dB off.
* The print step of 1 ps only sets ngspice's first step to 10 fs. From the
* operating point a first step of 0.1 ps failed to converge at most corners.
save v(rfout)
tran 1p 70n 0 10p
wrdata iip3.txt v(rfout)
.endc
.end
