* ==========================================================================
* ind_q8.sp    lumped inductor, Q of 8 at 2.44 GHz and 27 C
* ==========================================================================
* The kit has no inductor model. The series loss is fixed at its
* 2.44 GHz value, so Q grows with frequency below and falls above.
* A spiral's metal loss rises with temperature. tc1 is below aluminium's
* 3.9e-3/K because part of the loss at 2.44 GHz is skin and substrate
* loss, so Q is about 10 at -40 C and 6.8 at 85 C. ngspice applies tc1 at
* the circuit temperature against tnom (27 C).
.subckt ind_q8 a b l=1n
.param rseries={2*3.14159265*2.44e9*l/8}
L1  a  m  {l}
R1  m  b  {rseries}  tc1=3.0e-3
.ends
