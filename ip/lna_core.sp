* ==========================================================================
* lna_core.sp    drawn core: input stage, steering, buffer, bias, supply
* ==========================================================================
.include cs_cascode.sp
.include steer.sp
.include sf_buffer.sp
.include bias.sp
.include supply.sp

.subckt lna_core g src out so lg lg2 en iref vdd vss

* signal path
Xcs     g    src  x      out  vcas  vss  cs_cascode
Xsteer  x    out  vdump  lg   lg2   enb  vdd  vss  steer
Xbuf    out  so   nb     tail  en   vdd  vss   sf_buffer

* bias
Xbias   iref  g  vcas  nb  tail  en  enb  vdd  vss   bias

* dump node and supply decoupling
Xsupply vdump  vdd  vss                        supply

.ends
