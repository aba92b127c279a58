ripple_lg    lna2g4 low-gain gain under 10 MHz supply ripple
.include ../../ip/lna_top.sp
.include ../rfin_pad.sp
.param vdd=1.2
.param ripple=0.01
* -40 dBm available at 2.44 GHz: emf amplitude sqrt(8 * 50 ohm * P)
.param tone={sqrt(8*50*1e-3*pow(10,-4))}

* reference first, then the supply ramp
Iref   0     iref  dc 50u
Rshunt iref  0     1Meg
Vdd    vramp 0     pwl(0 0  20n 0  120n {vdd})

* ripple on the supply, from the end of the ramp
Vrip   vdd   vramp dc 0 sin(0 {ripple} 10Meg 120n)

* range pin high from the start
* The pin follows the supply ramp, so that lg never stands above vdd.
Vlg    lgd   0     pwl(0 0  20n 0  120n {vdd})
Rlg    lgd   lg    1k
Vlg2   lg2   0     dc 0
* enable follows the supply, as a pin tied to vdd
Een    en    0     vdd  0  1

* tone through 50 ohm, 50 ohm load
Vsrc   src    0      dc 0 sin(0 {tone} 2.44G 120n)
Rsrc   src    rfin   50
Rload  rfout  0      50

* the chip's pad and its ESD pair in front of rfin
Xpad   rfin  vdd  0  rfin_pad

Xdut   rfin  rfout  lg  lg2  en  iref  vdd  0  lna_top

* Trapezoidal integration with a free step, as in the tran testbench,
* because gear with a free step damps the tone.
.options method=trap reltol=1e-4
* KLU gives the figures of SPARSE to five digits in a third of the time
.options klu
.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(vdd)
tran 1n 700n
wrdata ripple.txt v(rfout) v(vdd)
.endc
.end
