* ==========================================================================
* lna_top.sp    lna2g4 with its inductors and RF capacitors
* ==========================================================================
.include ind_q8.sp
.include lc_load.sp
.include lna_core.sp

.subckt lna_top rfin rfout lg lg2 en iref vdd vss

* input network
* Ls from gm1 Ls/Ct = 50 ohm less the losses (gm/ID step 14 of
* lna/sizing.csv). Lg from Lg + Ls = (1/Ct + 1/Cin)/w0^2, retuned on the
* extracted core from 4.24 nH to 5.2 nH, which holds S11 below -14 dB in
* both ranges at every corner. Cin is 5 pF.
XCin   rfin  gi    cap_cmim  w=57.7u  l=57.7u
XLg    gi    gl    ind_q8    l=5.2n
XLs    sl    vss   ind_q8    l=1.37n

* drain load
Xload  out   vdd   vss  lc_load

* core
Xcore  gl  sl  out  so  lg  lg2  en  iref  vdd  vss  lna_core

* output coupling, 5 pF, 13 ohm at 2.44 GHz against the 50 ohm load
XCout  so    rfout  cap_cmim  w=57.7u  l=57.7u

* lines to the inductors and capacitors
Xwgi   gi    vss  cparasitic  c=40f
Xwgl   gl    vss  cparasitic  c=30f
Xwsl   sl    vss  cparasitic  c=30f
Xwout  out   vss  cparasitic  c=30f

.ends
