core_op    operating point of lna_core as lna_top biases it
* The model bench sets low_gain, third, r_ls and r_ld. The gate is left to Rb,
* and Ls and Ld are their series resistances at DC.

* supply, reference, range pin
Vdd    vdd   0     {vdd}
Iref   0     iref  dc 50u
Rshunt iref  0     1Meg
Vlg    lgd   0     dc {low_gain*vdd}
Rlg    lgd   lg    1k
Vlg2   lg2d  0     dc {third*vdd}
Rlg2   lg2d  lg2   1k
Ven    en    0     dc {vdd}

* inductors at DC
Rls    src   0     {r_ls}
Rld    out   vdd   {r_ld}

Xcore  g  src  out  so  lg  lg2  en  iref  vdd  0  lna_core

* KLU gives the figures of SPARSE to five digits in a third of the time
.options klu
.control
op
let vg0 = v(g)
let vsrc0 = v(src)
let vout0 = v(out)
let vso0 = v(so)
let supply_a = -i(Vdd)
print vg0 vsrc0 vout0 vso0 supply_a
.endc
.end
