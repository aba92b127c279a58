* ==========================================================================
* lna_core.sp    drawn core: input stage, steering, buffer, bias
* ==========================================================================
.include cs_cascode.sp
.include steer.sp
.include sf_buffer.sp
.include bias.sp

.subckt lna_core g src out so lg iref vdd vss

* signal path
Xcs     g    src  x    out  vcas  vss  cs_cascode
Xsteer  x    out  lg   vdd  vss         steer
Xbuf    out  so   nb   vdd  vss         sf_buffer

* bias
Xbias   iref  g  vcas  nb  vdd  vss     bias

.ends
