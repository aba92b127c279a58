* ==========================================================================
* rfin_pad.sp    the chip's pad in front of rfin, for the testbenches
* ==========================================================================
* Not part of lna2g4: the pad and its ESD pair belong to the chip's pad
* cell. Every testbench places this subcircuit at rfin, between its
* source and the IP, so that every row is judged with the pad the match
* assumes. The diodes' models are in the kit's sg13g2_esd.lib, which each
* configuration adds by [spice] include. Magic does not extract them, so
* they stay out of the drawn blocks.
.subckt rfin_pad pad vdd vss

* 2 kV ESD pair
* diodevdd_2kv from the pad to vdd: 35 um^2 at cj0 0.87 fF/um^2, 30 fF
* at 0 V, about 22 fF at 1.2 V reverse. diodevss_2kv from vss to the pad:
* 33 fF at 0 V, the pad's DC level. Together about 55 fF; at 0.5 V the
* diode to vss passes nanoamperes, so the pair does not limit the input.
Xdvdd  vdd  pad  vss  diodevdd_2kv
Xdvss  vdd  pad  vss  diodevss_2kv

* pad metal to the substrate
* An 80 um x 80 um TopMetal2 pad, with the coefficients of the kit's
* Magic extraction rules (ihp-sg13g2-extract.tech, topmetal2->subs):
*   area       6400 um^2 x 3.233 aF/um^2 = 20.7 fF
*   perimeter   320 um   x 31.175 aF/um  = 10.0 fF
*   total                                  30.7 fF
* Check by the kit's stack (sg13g2_typ.itf): TopMetal2 sits 15.8 um over
* the substrate in oxide of er 4.1, so the plate alone is
* 8.854e-12 x 4.1 x 6400e-12 / 15.8e-6 = 14.7 fF, and the rest is fringe.
* The kit's bondpad model is an empty placeholder.
Cpad   pad  vss  30.7f

.ends
