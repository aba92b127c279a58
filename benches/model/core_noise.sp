core_noise    drain noise current and follower noise of lna_core
* The first core has every port held and reads the noise current into out
* through a unit transresistance. The second holds out and reads the
* follower's noise across a noiseless 50 ohm load behind c_out.

* supply, range pin
Vdd    vdd    0     {vdd}
Vlg    lgd    0     dc {low_gain*vdd}
Rlg    lgd    lg    1k
Vlg2   lg2d  0     dc {third*vdd}
Rlg2   lg2d  lg2   1k
Ven    en    0     dc {vdd}

* drain noise current
Iref1  0      iref1 dc 50u
Rsh1   iref1  0     1Meg
Vg1    g1     0     dc {vg0} ac 1
Vs1    s1     0     dc {vsrc0}
Vo1    o1     0     dc {vout0}
Hsense n1     0     Vo1  1
Cl1    so1    l1    {c_out}
Rl1    l1     0     50  noisy=0
X1  g1  s1  o1  so1  lg  lg2  en  iref1  vdd  0  lna_core

* follower noise at the load
Iref2  0      iref2 dc 50u
Rsh2   iref2  0     1Meg
Vg2    g2     0     dc {vg0}
Vs2    s2     0     dc {vsrc0}
Vo2    o2     0     dc {vout0} ac 1
Cl2    so2    l2    {c_out}
Rl2    l2     0     50  noisy=0
X2  g2  s2  o2  so2  lg  lg2  en  iref2  vdd  0  lna_core

.options sparse
.control
set wr_singlescale
set wr_vecnames
noise v(n1) Vg1 lin 17 2.40G 2.56G
setplot noise1
wrdata noise_drain.txt onoise_spectrum
noise v(n1) Vg1 lin 2 200Meg 250Meg
setplot noise3
wrdata noise_drain_low.txt onoise_spectrum
noise v(l2) Vo2 lin 17 2.40G 2.56G
setplot noise5
wrdata noise_follower.txt onoise_spectrum
.endc
.end
