highest    peak gate voltage of M1 at rising input level
.include ../ip/lna_top.sp
.include rfin_pad.sp
.param vdd=1.2
.param low_gain=0
.param third=0

* level sweep, available power in dBm
* A hold of 20 cycles reads every peak within 3 mV of a hold of 60 cycles,
* and the level at 1.32 V within 0.04 dB (ss_hot, high gain). Rb restores
* the gate's mean only over about 44 ns, so a shorter hold reads low.
.param start_dbm=-10
.param steps=16
.param hold_cycles=20
.param window_cycles=10
.param f0=2.44G
.param hold={hold_cycles/f0}
.param window={window_cycles/f0}
.csparam low_gain={low_gain}
.csparam third={third}
.csparam start_dbm={start_dbm}
.csparam steps={steps}
.csparam hold_cycles={hold_cycles}
.csparam window_cycles={window_cycles}
.csparam hold={hold}
.csparam window={window}

* supply, reference, range pins
Vdd    vdd   0     {vdd}
Iref   0     iref  dc 50u
Rshunt iref  0     1Meg
Vlg    lgd   0     dc {low_gain*vdd}
Rlg    lgd   lg    1k
Vlg2   lg2d  0     dc {third*vdd}
Rlg2   lg2d  lg2   1k
Ven    en    0     dc {vdd}

* stepped tone through 50 ohm, 50 ohm load
* emf amplitude sqrt(8 * 50 ohm * P), 1 dB up every hold
* A hold is a whole number of cycles, so every step falls on a zero
* crossing of the tone and the waveform stays continuous.
Bemf   emf    0      v = {sqrt(8*50*1e-3)} * pow(10, ({start_dbm} + min(floor(time/{hold}), {steps - 1}))/20) * sin({2*pi*f0}*time)
Rsrc   emf    rfin   50
Rload  rfout  0      50

* the chip's pad and its ESD pair in front of rfin
Xpad   rfin  vdd  0  rfin_pad

Xdut   rfin  rfout  lg  lg2  en  iref  vdd  0  lna_top

* Trapezoidal at 10 ps reads each peak within 1 mV of gear at 5 ps (tt,
* at -10, +2 and +6 dBm) in half the time or less.
.options method=trap reltol=1e-4
* KLU gives the figures of SPARSE to five digits in a third of the time
.options klu
.control
set wr_singlescale
set wr_vecnames
* The print step of 1 ps only sets ngspice's first step to 10 fs.
save v(xdut.gl)
let stop = steps*hold
tran 1p $&stop 0 10p

* peak and mean of each step over its last cycles
* A failed meas keeps its old value, so both are reset first and a peak
* of -1 marks a step that was not measured.
echo "level_dbm peak_v mean_v" > highest.txt
let step = 0
while step < steps
  let late = (step + 1)*hold
  let early = late - window
  let peak = -1
  let mean = -1
  meas tran peak max v(xdut.gl) from=$&early to=$&late
  meas tran mean avg v(xdut.gl) from=$&early to=$&late
  let level = start_dbm + step
  echo "$&level $&peak $&mean" >> highest.txt
  let step = step + 1
end

* gate bias before the tone
let gate_dc = v(xdut.gl)[0]
echo "gate_dc_v = $&gate_dc"
echo "low_gain = $&low_gain"
echo "third = $&third"
echo "start_dbm = $&start_dbm"
echo "hold_cycles = $&hold_cycles"
echo "window_cycles = $&window_cycles"
.endc
.end
