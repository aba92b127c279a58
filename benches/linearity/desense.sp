desense    small-signal gain of lna2g4 beside a blocker
.include ../../ip/lna_top.sp
.include ../rfin_pad.sp
.param vdd=1.2
.param low_gain=0
.param third=0
* available powers in dBm, set by --at wanted_dbm=... blocker_dbm=...
.param wanted_dbm=-50
.param blocker_dbm=-30
* copies for the control section, which echoes them into the log
.csparam low_gain={low_gain}
.csparam third={third}
.csparam wanted_dbm={wanted_dbm}
.csparam blocker_dbm={blocker_dbm}

* supply, reference, range pin
Vdd    vdd   0     {vdd}
Iref   0     iref  dc 50u
Rshunt iref  0     1Meg
Vlg    lgd   0     dc {low_gain*vdd}
Rlg    lgd   lg    1k
Vlg2   lg2d  0     dc {third*vdd}
Rlg2   lg2d  lg2   1k
Ven    en    0     dc {vdd}

* wanted tone and blocker through 50 ohm, 50 ohm load
* emf amplitude sqrt(8 * 50 ohm * P)
V1     t1     0      dc 0 sin(0 {sqrt(8*50*1e-3*pow(10,wanted_dbm/10))} 2.44G)
V2     emf    t1     dc 0 sin(0 {sqrt(8*50*1e-3*pow(10,blocker_dbm/10))} 2.52G)
Rsrc   emf    rfin   50
Rload  rfout  0      50

* the chip's pad and its ESD pair in front of rfin
Xpad   rfin  vdd  0  rfin_pad

Xdut   rfin  rfout  lg  lg2  en  iref  vdd  0  lna_top

.options method=gear reltol=1e-4
* KLU gives the figures of SPARSE to five digits in a third of the time
.options klu
.control
set wr_singlescale
set wr_vecnames
* The print step of 1 ps only sets ngspice's first step to 10 fs. From the
* operating point a first step of 0.05 ps failed to converge.
tran 1p 70n 0 5p
wrdata desense.txt v(rfout) v(emf)
echo "low_gain = $&low_gain"
echo "third = $&third"
echo "wanted_dbm = $&wanted_dbm"
echo "blocker_dbm = $&blocker_dbm"
.endc
.end
