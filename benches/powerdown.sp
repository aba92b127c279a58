powerdown    lna2g4 off current after the ramp and after en falls
.include ../ip/lna_top.sp
.include rfin_pad.sp
.param vdd=1.2

* supply ramp with en low
Vdd    vdd    0      pwl(0 0  20n 0  120n {vdd})

* enable and reference, switched together
* en rises at 5.2 us and falls at 7.2 us. The reference is off while en
* is low, as the system switches it, and its pin current is read in Vref.
Ven    end    0      pwl(0 0  5.2u 0  5.201u {vdd}  7.2u {vdd}  7.201u 0)
Ren    end    en     1k
Iref   0      refsrc pwl(0 0  5.2u 0  5.21u 50u  7.2u 50u  7.21u 0)
Rshunt refsrc 0      1Meg
Vref   refsrc iref   dc 0

* range pins, high gain
Vlg    lgd    0      dc 0
Rlg    lgd    lg     1k
Vlg2   lg2    0      dc 0

* source and load, no tone
Rsrc   rfin   0      50
Rload  rfout  0      50

* the chip's pad and its ESD pair in front of rfin
Xpad   rfin  vdd  0  rfin_pad

Xdut   rfin  rfout  lg  lg2  en  iref  vdd  0  lna_top

.options method=trap reltol=1e-4
* KLU gives the figures of SPARSE to five digits in a third of the time
.options klu
.control
save i(vdd) i(vref) v(xdut.xcore.x) v(xdut.so) v(xdut.gl)
tran 10n 12.2u

* current of vdd and the reference pin together
let total = 1e6*(-i(vdd) + i(vref))

* off current, last microsecond of 2 to 5 us after each power-down starts
* M4 goes on charging so and Cout in weak inversion for about a
* microsecond after the ramp and after en falls, so the earlier part of
* each window is not read.
meas tran pd_ramp_ua avg total from=4.12u to=5.12u
meas tran pd_fall_ua avg total from=11.2u to=12.2u
let pd_current = max(pd_ramp_ua, pd_fall_ua)
print pd_current

* M1's gate at the end of each reading
* Rb carries no current in power-down, so the gate follows rd, which the
* pull-down holds at vss. Without it the gate keeps its on-state charge.
meas tran gate_ramp find v(xdut.gl) at=5.12u
meas tran gate_fall find v(xdut.gl) at=12.2u
let pd_gate = max(abs(gate_ramp), abs(gate_fall))
print pd_gate

* on current, for reference
meas tran on_current avg total from=7.0u to=7.2u
let on_current_ma = 1e-3*on_current
print on_current_ma

* nodes held in power-down
meas tran x_off avg v(xdut.xcore.x) from=11.2u to=12.2u
meas tran so_off avg v(xdut.so) from=11.2u to=12.2u
.endc
.end
