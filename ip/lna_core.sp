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
Xsteer  x    lg   vdd  vss              steer
Xbuf    out  so   nb   vdd  vss         sf_buffer

* bias
Xbias   iref  g  vcas  nb  vdd  vss     bias

* estimated wire loads
* Removed once the core is extracted, since the layout then gives them.
Xwg    g    vss  cparasitic  c=30f
Xwx    x    vss  cparasitic  c=20f
Xwout  out  vss  cparasitic  c=25f
Xwso   so   vss  cparasitic  c=20f

.ends
