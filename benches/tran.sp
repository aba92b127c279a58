tran    lna2g4 powered from zero, then switched to the low-gain range
.include ../ip/lna_top.sp
.include rfin_pad.sp
.param vdd=1.2
* -30 dBm available at 2.44 GHz: emf amplitude sqrt(8 * 50 ohm * P)
.param tone={sqrt(8*50*1e-3*pow(10,-3))}

* reference first, then the supply ramp
* The reference is on from the start, so the bias must come up from a
* reference that is already flowing when vdd starts.
Iref   0     iref  dc 50u
Rshunt iref  0     1Meg
Vdd    vdd   0     pwl(0 0  20n 0  120n {vdd})

* range pin, switched once the high-gain reading is taken
* The low-gain reading waits 215 ns, because M3 takes its final share only
* as vst nears vsth, with about 30 ns a time constant at the ss corners.
Vlg    lgd   0     pwl(0 0  525n 0  526n {vdd})
Rlg    lgd   lg    1k
Vlg2   lg2   0     dc 0
* enable follows the supply, as a pin tied to vdd
Een    en    0     vdd  0  1

* tone through 50 ohm, 50 ohm load
* The tone is on only around the two readings, 30 ns ahead of each, and the
* rest of the run takes a free time step. The second generator cancels the
* first after a whole number of cycles, once the high-gain reading is over.
* Six Rb(Cin + Ct) constants pass before the high-gain reading at 480 ns.
.param cycle={1/2.44G}
.param high_on={450n}
.param high_off={high_on + 180*cycle}
.param low_on={710n}
Vsrc   tone1  0      dc 0 sin(0 {tone} 2.44G {high_on})
Vstop  tone2  tone1  dc 0 sin(0 {-tone} 2.44G {high_off})
Vlow   src    tone2  dc 0 sin(0 {tone} 2.44G {low_on})
Rsrc   src    rfin   50
Rload  rfout  0      50

* the chip's pad and its ESD pair in front of rfin
Xpad   rfin  vdd  0  rfin_pad

Xdut   rfin  rfout  lg  lg2  en  iref  vdd  0  lna_top

* Trapezoidal integration with a free step reads the gain within 0.05 dB
* of gear at 5 ps, where gear with a free step damps the tone by 0.9 dB.
.options method=trap reltol=1e-4
* KLU gives the figures of SPARSE to five digits in a third of the time
.options klu
.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(vdd) i(vdd) v(iref) v(xdut.xcore.vcas) v(xdut.xcore.x) l.xdut.xls.l1#branch
tran 1n 790n

* supply power, the higher of the two ranges
let power = -v(vdd)*i(vdd)
meas tran power_hg avg power from=480n to=521n
meas tran power_lg avg power from=740n to=781n
let power_mw = 1e3*max(power_hg, power_lg)
print power_mw

* core and buffer currents from the transient
* M1's current is read in Ls. The buffer has no node of its own on vdd, so
* its current is printed together with the bias, as the rest of the supply.
let core = 1e3*l.xdut.xls.l1#branch
let rest = -1e3*i(vdd) - core
meas tran core_hg_ma avg core from=480n to=521n
meas tran core_lg_ma avg core from=740n to=781n
meas tran buffer_bias_hg_ma avg rest from=480n to=521n
meas tran buffer_bias_lg_ma avg rest from=740n to=781n
let core_shift_pct = 100*(core_lg_ma/core_hg_ma - 1)
print core_shift_pct

* x in both ranges
meas tran x_hg avg v(xdut.xcore.x) from=480n to=521n
meas tran x_lg avg v(xdut.xcore.x) from=740n to=781n

* headroom after the switch
meas tran vcas_min min v(xdut.xcore.vcas) from=525n to=790n
meas tran x_min min v(xdut.xcore.x) from=525n to=790n

* highest reference pin voltage, gate oxide
meas tran iref_max max v(iref)

wrdata tran.txt v(rfout)
.endc
.end
