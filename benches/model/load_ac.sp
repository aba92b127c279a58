load_ac    admittance and noise of the drain load, Ld with Ct and Rp
* supply
Vdd    vdd    0     {vdd}

* load driven at out
Vt     out    0     dc {vdd} ac 1
Hsense nt     0     Vt  1
Xload  out    vdd   0  lc_load

* Ct and Rp of the RF block, its other ports grounded
Xrf    0  0  out  0  0  vdd  0  lna_rf

.options sparse
.control
set wr_singlescale
set wr_vecnames
ac lin 17 2.40G 2.56G
let y_load = -i(Vt)
wrdata load_ac.txt y_load
noise v(nt) Vt lin 17 2.40G 2.56G
setplot noise1
wrdata noise_load.txt onoise_spectrum
.endc
.end
