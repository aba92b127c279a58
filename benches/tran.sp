tran    lna2g4 powered from zero, then switched to the low-gain range
.include ../ip/lna_top.sp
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
Vlg    lgd   0     pwl(0 0  425n 0  426n {vdd})
Rlg    lgd   lg    1k

* tone through 50 ohm, 50 ohm load
Vsrc   src    0      dc 0 sin(0 {tone} 2.44G)
Rsrc   src    rfin   50
Rload  rfout  0      50

Xdut   rfin  rfout  lg  iref  vdd  0  lna_top

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(vdd) i(vdd) v(xdut.xcore.vcas) v(xdut.xcore.x) l.xdut.xls.l1#branch
tran 5p 570n 0 10p

* supply power, the higher of the two ranges
let power = -v(vdd)*i(vdd)
meas tran power_hg avg power from=380n to=421n
meas tran power_lg avg power from=520n to=561n
let power_mw = 1e3*max(power_hg, power_lg)
print power_mw

* core and buffer currents from the transient
* M1's current is read in Ls. The buffer has no node of its own on vdd, so
* its current is printed together with the bias, as the rest of the supply.
let core = 1e3*l.xdut.xls.l1#branch
let rest = -1e3*i(vdd) - core
meas tran core_hg_ma avg core from=380n to=421n
meas tran core_lg_ma avg core from=520n to=561n
meas tran buffer_bias_hg_ma avg rest from=380n to=421n
meas tran buffer_bias_lg_ma avg rest from=520n to=561n

* headroom after the switch
meas tran vcas_min min v(xdut.xcore.vcas) from=425n to=570n
meas tran x_min min v(xdut.xcore.x) from=425n to=570n

wrdata tran.txt v(rfout)
.endc
.end
