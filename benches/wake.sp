wake    lna2g4 gain after en rises, then the third range and back
.include ../ip/lna_top.sp
.include rfin_pad.sp
.param vdd=1.2
* -30 dBm available at 2.44 GHz: emf amplitude sqrt(8 * 50 ohm * P)
.param tone={sqrt(8*50*1e-3*pow(10,-3))}

* timing
* The gain is read in windows of 25 cycles from en's edge. The tone starts
* one window early and stops after a whole number of cycles, where the
* second generator cancels it exactly.
.param cycle={1/2.44G}
.param width={25*cycle}
.param wake={300n}
.param windows=50
.param tone_on={wake - width}
.param tone_off={wake + windows*width}
.param third={tone_off + 50n}
.param back={third + 400n}
.param stop={back + 400n}
.csparam width={width}
.csparam wake={wake}
.csparam windows={windows}
.csparam third={third}
.csparam back={back}
.csparam stop={stop}

* supply ramp with en low and the reference off
Vdd    vdd    0      pwl(0 0  20n 0  120n {vdd})

* enable and reference rise together
Ven    end    0      pwl(0 0  {wake} 0  {wake + 1n} {vdd})
Ren    end    en     1k
Iref   0      iref   pwl(0 0  {wake} 0  {wake + 10n} 50u)
Rshunt iref   0      1Meg

* range pins, lg2 to the third range and back once the tone is off
Vlg    lgd    0      dc 0
Rlg    lgd    lg     1k
Vlg2   lg2d   0      pwl(0 0  {third} 0  {third + 1n} {vdd}  {back} {vdd}  {back + 1n} 0)
Rlg2   lg2d   lg2    1k

* tone through 50 ohm, 50 ohm load
Vsrc   tone1  0      dc 0 sin(0 {tone} 2.44G {tone_on})
Vstop  src    tone1  dc 0 sin(0 {-tone} 2.44G {tone_off})
Rsrc   src    rfin   50
Rload  rfout  0      50

* the chip's pad and its ESD pair in front of rfin
Xpad   rfin  vdd  0  rfin_pad

Xdut   rfin  rfout  lg  lg2  en  iref  vdd  0  lna_top

.options method=trap reltol=1e-4
* KLU gives the figures of SPARSE to five digits in a third of the time
.options klu
.control
save v(rfout) v(xdut.xcore.x) v(en) l.xdut.xload.xld.l1#branch
tran 1n $&stop

* gain of each window
let emf = sqrt(8*50*1e-3*1e-3)
let gain = vector(windows)
let k = 0
while k < windows
  let t0 = wake + k*width
  let t1 = t0 + width
  meas tran window_rms rms v(rfout) from=$&t0 to=$&t1
  let gain[k] = 20*log10(sqrt(2)*window_rms/(emf/2))
  let k = k + 1
end

* settled gain, the last five windows
let settled = mean(gain[windows-5,windows-1])
let wake_gain_db = settled
print wake_gain_db

* The reading has no reference while the last ten windows still drift,
* so the run stops with an error there.
let drift_db = vecmax(gain[windows-10,windows-1]) - vecmin(gain[windows-10,windows-1])
print drift_db
if drift_db gt 0.1
  echo "error: the gain has not settled by the end of the tone"
  quit 1
end

* wake time, end of the last window off by more than 0.5 dB
let index = vector(windows)
let outside = abs(gain - settled) gt 0.5
let wake_time_ns = 1e9*vecmax(outside*(index + 1)*width)
print wake_time_ns

* lowest x from the first switch on
meas tran mode_x_min min v(xdut.xcore.x) from=$&third to=$&stop

* settling of each switch, read in the load inductor
* The settling time ends where the current last leaves a band of 1 % of
* the high-gain current around the value it settles to.
let load = l.xdut.xload.xld.l1#branch
let before_third = third - 50e-9
let before_back = back - 50e-9
let before_stop = stop - 50e-9
meas tran load_high avg load from=$&before_third to=$&third
meas tran load_third avg load from=$&before_back to=$&back
meas tran load_back avg load from=$&before_stop to=$&stop
let band = 0.01*abs(load_high)
let late_third = (time gt third)*(time lt back)*(abs(load - load_third) gt band)*abs(time - third)
let late_back = (time gt back)*(abs(load - load_back) gt band)*abs(time - back)
let settle_third_ns = 1e9*vecmax(late_third)
let settle_back_ns = 1e9*vecmax(late_back)
print settle_third_ns settle_back_ns

set wr_singlescale
set wr_vecnames
wrdata wake.txt v(rfout) v(xdut.xcore.x) v(en)
.endc
.end
