* ==========================================================================
* ind_q8.sp    lumped inductor, Q of 8 at 2.44 GHz
* ==========================================================================
* The kit has no inductor model. The series loss is fixed at its
* 2.44 GHz value, so Q grows with frequency below and falls above.
.subckt ind_q8 a b l=1n
.param rseries={2*3.14159265*2.44e9*l/8}
L1  a  m  {l}
R1  m  b  {rseries}
.ends
