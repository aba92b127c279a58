* ==========================================================================
* lna_top.sp    lna2g4 with its inductors and its RF block
* ==========================================================================
.include ind_q8.sp
.include lc_load.sp
.include lna_rf.sp
.include lna_core.sp

.subckt lna_top rfin rfout lg lg2 en iref vdd vss

* input network
* Ls from gm1 Ls/Ct = 50 ohm less the losses (gm/ID step 14 of
* lna/sizing.csv). Lg from Lg + Ls = (1/Ct + 1/Cin)/w0^2, retuned on the
* extracted core from 4.24 nH to 5.2 nH. With the chip's pad at rfin S11
* stays below -12.8 dB; a larger Lg matches better but adds noise.
XLg    gi    gl    ind_q8    l=5.2n
XLs    sl    vss   ind_q8    l=1.37n

* drain load, Ld alone; Ct and Rp are in lna_rf
Xload  out   vdd   vss  lc_load

* drawn blocks: Cin, Cout, Ct and Rp, and the core
Xrf    rfin  gi  out  so  rfout  vdd  vss  lna_rf
Xcore  gl  sl  out  so  lg  lg2  en  iref  vdd  vss  lna_core

* lines to the inductors and between the blocks
Xwgi   gi    vss  cparasitic  c=40f
Xwgl   gl    vss  cparasitic  c=30f
Xwsl   sl    vss  cparasitic  c=30f
Xwout  out   vss  cparasitic  c=30f

.ends
