pad_noise    matched 3 dB pad at 85 C through .noise
* The pad's noise factor is 1 + (L - 1) T/T0 = 2.229 (3.48 dB) at 358.15 K.
vsrc   s  0  dc 0 ac 1
rsrc   s  a  50     noisy=0
r1     a  m  8.55
r2     m  b  8.55
r3     m  0  141.9
rload  b  0  50     noisy=0
.options sparse
.temp 85
.control
set wr_singlescale
set wr_vecnames
noise v(b) vsrc lin 3 2.40G 2.48G
setplot noise1
wrdata pad_noise.txt inoise_spectrum
.endc
.end
