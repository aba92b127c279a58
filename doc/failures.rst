================================
lna2g4 design failures and fixes
================================

Each design failure met while building lna2g4 is kept here with its cause
and fix, in the order in which it was met. Every figure below comes from
ngspice, on the schematic or on the extracted core, either from a block's
own fixture while it was designed or from ``signoff sim`` or ``signoff run``
of the whole circuit, as each row says.

.. list-table::
   :header-rows: 1
   :widths: 18 34 34

   * - Failure
     - Cause
     - Fix
   * - Bias mirror current moved 11 % with vdd
     - The NMOS copy into the PMOS diode (L 1 um) sees a drain voltage
       that follows vdd (0.41 to 0.74 V), while the reference diode sits at
       its own Vgs.
     - M6 and M7 lengthened to 4 um, which leaves about 4 % of movement
       (the bias block's transient fixture at the four corners).
       A cascode would remove it but has no headroom at 1.08 V.
   * - Gain step 9.8 dB with M3:M2 at 21:9
     - In the low-gain range x rises by about 0.12 V and M1's current by
       5 to 9 %, so the step falls about 0.65 dB short of
       20 log((W2 + W3)/W2).
     - M3 widened to 22 fingers, which gives 10.05 dB at tt on the
       steering fixture and 10.3 dB in the whole circuit (``signoff sim``
       of ``step`` at tt).
   * - First integration peaked at 12 dB near 2.27 GHz
     - The tank capacitance was set before the buffer's input
       capacitance was known, and a 195 ohm Rp loaded the tank more than
       the gain budget allows.
     - Ct reduced from 0.86 pF to 0.70 pF, Rp raised to about 390 ohm and
       Lg reduced from 7.3 nH to 7.0 nH. S21 is then 15.3 dB at
       2.44 GHz with S11 of -20 dB at tt (an .sp of ``lna_top`` from 1.5
       to 3.5 GHz).
   * - M1 ran 7 % low at tt and 14 % low at ss_hot in the whole circuit
     - The M2 copy of the replica carried less than half the current
       density of M2, so the replica sat above x, and the lumped Ls model
       holds its 2.44 GHz loss at DC, which drops 4 mV under M1's source.
     - The M2 copy narrowed to 2.25 um, the current density of an M2
       finger. M1 then ran within -7 to +4 % of 2.5 mA with 20 fingers
       (operating points of ``lna_top`` at the four corners).
   * - First sizing sweep left Re(Zin) at 36 to 46 ohm and Im(Zin) at
       +8 to +21 ohm
     - Ct was taken from the DC table alone, which leaves out the Miller
       share of Cgd and the wiring, so the series resonance fell below
       2.44 GHz and the steps were compared off their match.
     - ``lna/sizing.py`` re-derives Lg and Ls twice from the Ct and gm/Ct
       that the simulated Zin shows. Every step then reads 45 to 50 ohm
       with less than 7 ohm of reactance.
   * - S21 fell to 13.2 dB at tt and 12.1 dB at ss_hot at gm/ID 14
     - The chosen step has a lower fT (15 GHz against 32 GHz at gm/ID 10),
       so the transconductance of the matched stage falls by about 2 dB.
     - Rp raised from about 0.4 kohm to 0.8 kohm, which spends the spare
       gain of the tank: 15.8 dB at tt and 14.2 dB at ss_hot
       (``signoff sim`` of ``sp_hg``).
   * - Gain step fell to 9.7 dB at tt and 9.3 dB at ss_hot with 60 M1
       fingers
     - The likely cause is a larger rise of M1's current in the low-gain
       range, 8 to 16 % in ``tran`` with 60 fingers against 5 to 9 % with
       20 fingers on the steering fixture. The share of the capacitance
       on x was not separated out.
     - M3 widened to 23 fingers: 10.0 to 10.2 dB at tt and 9.5 to 10.4 dB
       over the corners (``signoff sim`` of ``step``).
   * - M1 runs 10 to 14 % low at the ss corners and 6 % high at ff_cold at
       gm/ID 14 (``tran``)
     - Near threshold the replica's errors grow: the NMOS copy into the
       PMOS diode sees a drain voltage that follows vdd, and the lumped Ls
       holds its 2.44 GHz loss at DC (6 mV under M1's source).
     - Not fixed in this cut. Every row holds with it, and the spread is
       printed at every corner by ``tran`` (``core_hg_ma``, 2.16 to
       2.64 mA in ``signoff run``).
   * - M1's current rose 8 to 16 % in the low-gain range (first cut,
       ``tran``)
     - M3 was added beside M2 on x, so the width on x grew by 23/9 in the
       low-gain range and x rose, which raised M1's Vds.
     - The cascode was split into a fixed M2 (10 fingers) and a switched
       group of equal width, M2s to out and M3 to vdd (22 fingers each).
       ``core_shift_pct`` is then +0.4 % at tt and +0.4 to +1.6 % over the
       corners (``signoff run`` on the extracted core).
   * - The replica sits 0.03 to 0.24 V below x over the corners (schematic,
       operating points)
     - The replica's cascode copy, now at the current density of the 32
       conducting fingers (8 um), still works in triode, because its drain
       is the replica's gate at M1's Vgs. rx cannot rise above that.
     - Not fixed. M1 carries 2.15 to 2.73 mA over the corners
       (``core_hg_ma`` in ``tran``, extracted), and every row holds. A
       level shift between the copy's drain and the replica's gate would
       remove it.
   * - S21 at ss_hot fell to 13.5 dB with M2s on out (schematic, ``sp_hg``)
     - The drains of the 22 M2s fingers load out and pulled the tank
       below the band.
     - Ct reduced from 21.6 um to 19.5 um on the schematic.
   * - The extracted core put the tank above the band and turned the input
       capacitive (S11 of -11.3 dB at ff_cold)
     - The extracted core differs from the schematic in its wiring (65 fF
       on out and 75 fF on g against estimates of 25 and 30 fF) and in its
       finger-by-finger devices. The tank resonated above the band and
       the input impedance read about 49 - j22 ohm at 2.40 GHz at tt
       (``sp_hg``, extracted). The share of each cause was not separated.
     - Lg raised from 4.24 nH to 5.2 nH and Ct to 20.5 um (a sweep of Lg,
       Ls and Ct on the extracted core at tt, ss_hot and ff_cold). Rp was
       then lowered to about 0.55 kohm to spend 1.2 dB of spare gain.
   * - ``tran`` read the gain 0.9 dB low with a free time step
     - Gear integration damps a 2.44 GHz tone where the step is left free
       (15.19 dB against 16.11 dB at a 5 ps step, schematic at tt).
     - ``tran`` uses trapezoidal integration with a free step, which reads
       16.15 dB in 197 s against 641 s at 5 ps with gear.
   * - ``function_step`` read 8.1 dB at ss_cold against 10.3 dB from ``step``
     - The low-gain reading started 95 ns after the switch, but M3 takes
       its share only as vst nears vsth, and the gain was still falling by
       0.3 dB in 10 ns at ss_cold (envelope of ``tran``, extracted).
     - The switch moved to 525 ns and the low-gain reading to 740 ns, and
       the high-gain reading to 480 ns, because M1's gain was still rising
       by 0.04 dB in 10 ns at 410 ns at ss_cold.
   * - First core DRC: Via3 and Via4 arrays too dense, overlapping vias
     - Arrays of more than three rows and columns need 0.29 um between
       cuts (V3.b1, V4.b1), and a landing and a turn of the vdd net put two
       via arrays on one spot.
     - ``layout/kit.py`` widens the space in such arrays, and the vdd
       riser was moved off the landing.
   * - ``tran`` failed on the extracted core with no vector for the
       replica node
     - A probe two levels down (``xdut.xcore.xbias.rx``) is not renamed
       to the extracted net ``xbias_rx``.
     - The probe was dropped. ``tran`` prints x in both ranges, and rx was
       read from operating points of the schematic.

   * - The first model read S21 0.56 dB low and S11 near -18 dB against
       -27.5 dB at tt
     - Ct was taken from the gate with the source held, so the gate's
       capacitance to ground and M1's source capacitance were counted as
       gate to source, and gm1 was taken as real. The model's input
       resistance came to 64 ohm against about 52 ohm
       (``signoff sim`` of ``model``, extracted).
     - The core's gate and source are now driven in turn, which separates
       Cgs, the gate's and the source's capacitance to ground and the
       phase of gm1. The error fell to 0.08 to 0.17 dB over the corners.
   * - The first joining fault, Lg typed as 2.5 nH, was not caught by
       ``model_agreement``
     - The input network has a low Q, so a wrong Lg moves S11 far more
       than S21 at 2.44 GHz: the transistors read 15.34 dB against
       15.74 dB at tt, an error of 0.33 to 0.61 dB over the corners
       (``signoff run --only faults``).
     - The fault stays in, aimed at ``hg_s11``. A second joining fault,
       Ls typed as 3.17 nH, moves S21 by about 4 dB (model at tt) and is
       the one that ``model_agreement`` must catch.
   * - The model's compression and blocker levels came out 3.6 to 6.9 dB
       above the transistor points at tt
     - The follower was taken with a DC-coupled 50 ohm load and M1 from its
       static curve alone, so the sink current set no limit on the mean
       load current and the a2 products fed back to the gate through Ls
       were missing (model against ``make linearity``).
     - The follower now carries an AC-coupled load whose mean current is
       zero, and the a2 products at DC, the difference and the sum
       frequencies are added to a3. The model is still 1.6 to 4.0 dB
       above the transistors at the 1 dB and 3 dB levels (datasheet,
       section 4.2). The cause of the rest was not found.
   * - M7's power-down switch dropped 9.3 to 15 mV at 10 um
     - Its source sits at pb (0.41 to 0.74 V), which leaves it little
       overdrive at 25 uA (schematic, ``powerdown`` and a DC fixture).
     - Widened to four 10 um fingers, which drop 2.4 to 4.0 mV.
   * - The buffer lost about 0.23 mA once M5 got its source switch
     - The switch drops 5.5 to 7.9 mV at the sink's current, and M5r, the
       diode that M5 copies, had no such drop (schematic, ``powerdown``
       on-current 6.07 mA against 6.30 mA at tt).
     - First a replica switch of one 35th under M5r. In the drawn core
       M5r's source moved onto the sink's own tail above the one switch,
       so both see exactly the same drop, and the replica switch was
       dropped.
   * - A 20 pF bank on vdd held high gain but not the third range
     - Behind 1 nH and 0.2 ohm the step from low gain to the third range
       moved by 0.48 to 0.58 dB at tt, 0.40 dB even with vdump held by an
       ideal source (schematic, ``supply``, third range drawn in a copy of
       the netlists).
     - 40 pF of plain bank, with 10 pF behind 5 ohm to damp the resonance
       with the line. More capacitance behind the damping resistor did not
       help.
   * - One 100 ohm section on vdump left 0.23 dB of step shift
     - About 6 % of the dumped RF current still reached vdd (schematic,
       ``supply`` at tt with the 40 pF bank).
     - Two RC sections of about 50 ohm and 10 pF, the same DC drop, 2 %
       of the current, 0.18 dB. The 10 pF capacitor of the first cut was
       also over the PCell's 8 pF and is now two 5 pF units.
   * - The third range's step is 9.4 to 9.5 dB, not the 10.2 dB expected
     - Three conducting fingers load the tank less than ten, which is
       worth about 0.5 dB. The DC drop on vdump and the 22 off fingers add
       0.23 and 0.1 dB (schematic, ``step_vlg`` with Rp, vdump and M2s
       each taken away in turn).
     - None. The step is inside 8 to 12 dB at every corner and over
       mismatch, and the comment beside M2a gives the figure.
   * - Without the 60 ns delay x fell to 0.216 V at ss_hot
     - Only M2's three fingers carried M1's current while both pairs
       turned over, and M1's current dipped 28 % (schematic, a transient
       fixture of the range switch without a tone).
     - The delay of about 87 ns ahead of the pair of seven, which keeps x
       at 0.32 V or more and the dip at 14 %.
   * - LVS shorted en to vss once the switches got their tie column
     - The switches block grew by its substrate and well tie column and
       overlapped the range logic, which had a fixed place
       (``signoff run signoff/core.toml --only lvs``).
     - The logic is placed from the switches' own width, 6 um to its
       right.
   * - The model's third-range operating point failed on a singular matrix
     - The first Newton step of the third range is singular at vdm on
       the extracted core. ngspice then solves it by gmin stepping, but
       the model bench failed every singular matrix.
     - A singular matrix that gmin or source stepping then solves passes,
       and any other still fails the run (``lna/spice.py``, with tests).
   * - The planted missing rd pull-down is no longer caught
     - With every cascode gate held low in power-down, M1 has no drain
       path, so a charged gate costs 9 nA at tt (extracted, ``powerdown``
       with the patch: 50.0 nA against 40.5 nA). A missing pb pull-up
       reads 106 nA, also under 1 uA.
     - None to the design. The fault stays as a listed miss in
       ``signoff/pending``, and the switch at the top of Rc tied on is
       planted as well, which ``pd_current`` catches with 103 uA.
   * - A planted fault failed in its layout build, not on its row
     - The kit's PCell loader writes each preprocessed module to a fixed
       name in the system's temporary folder and deletes it after
       loading. Sign-off builds the faults' copies side by side, so one
       build deleted another's file (FileNotFoundError on a module's
       ``_pre.py``). Three clean clones running ``make gds`` at once,
       twice, gave 5 good builds of 6 before the fix.
     - Every PCell run of ``layout/kit.py`` gets a temporary folder of its
       own (``TMPDIR``), removed after it. The same test then gave 6 good
       builds of 6.
   * - ``supply_dump_headroom`` missed at the fast and hot crossings
     - Two sections of 50 ohm drop 0.24 V at the third range's 2.3 mA,
       and at ff with vdd at 1.08 V and 85 C x sits high, so M3's drain
       was 0.30 V above x (``make crossings``, ff_hot_lowvdd and
       ff_hot_highvdd) against at least 0.35 V.
     - Each section lowered to 30 ohm (rppd of 10 um by 0.9 um), which
       gives 0.397 V at ff_hot_lowvdd and 0.407 V at ff_hot_highvdd
       (``signoff sim`` of ``supply`` at the five crossings). The dumped
       share that reaches vdd rises from about 1.5 to 4.6 %, and the supply
       rows hold with a step shift of 0.021 dB or less.
   * - A 1 Tohm ``rshunt`` did not free the model's operating points of
       gmin stepping
     - The singular nodes are the noise and source nodes inside the PSP
       devices (``#NOI``, ``#SI``), which ``rshunt`` does not reach. With
       it, ``core_dc`` at ss_cold failed dynamic and true gmin stepping
       and source stepping.
     - ``rshunt`` dropped. Newton's first point swung between states of
       the range logic, so ``lna/blocks.py`` presets five nets of the
       logic to their levels in each range by ``.nodeset``, and every
       block run of the model bench at tt and ss_cold then solved
       directly.
   * - ``tran`` and ``wake`` read about 1 dB low with reltol at 1e-3
     - Trapezoidal integration with a free step at the default reltol
       damps the tone: 14.80 dB against 16.13 dB of high-gain gain in
       ``tran`` and 15.26 dB against 16.21 dB in ``wake`` (ss_cold).
     - reltol stays at 1e-4. ``tran`` was made cheaper by turning its
       tone on only around the two readings instead.
   * - Fewer windows in ``wake`` would stop the run at ss_cold
     - The gain settles with a time constant of about 45 ns at the ss
       corners. Read from the stored waveform of the 50-window run, 40
       windows end with 0.20 dB of drift over the last ten, past the
       deck's 0.1 dB check, and the settled value 0.06 dB short.
     - The 50 windows are kept, and ``wake`` is started as early as the
       row order allows (own rows longest bench first).
   * - The two-tone benches stopped at their first time step
     - Once the dump node's resistors were shortened, the extracted core
       met "timestep too small" at the first step after the operating
       point (0.1 ps, then cut down to 1e-23 s, "trouble with node
       iref") at most corners, with gear at 5 ps as well as with
       trapezoidal integration at 10 ps.
     - A print step of 1 ps, which sets the first step to 10 fs. All 12
       runs then finished, with IIP3 within 0.015 dB of gear at 5 ps on
       the same netlist.
   * - The model bench found no RF block
     - Once Ct and Rp moved into ``lna_rf``, the load's block run
       (``load_ac``) instances it, but a command bench that names one
       cell gets only that cell's netlist: ngspice stopped with "unknown
       subckt ... lna_rf" (``signoff sim`` of ``model`` at tt).
     - Both model benches name ``lna_core`` and ``lna_rf`` as their
       cells, so the extracted RF block stands in every block run and
       whole-circuit run of the model. The agreement at tt was 0.19 dB.
   * - Rp's head too narrow for the via to TopMetal1
     - A TopVia1 needs about 1.26 um of metal, and the 2 um rppd's head
       contact strip is 0.3 um tall, so the stack could not land on it in
       ``layout/rf.py``.
     - A 2 um by 2 um Metal2 pad beside the head carries the stack from
       Metal2 to TopMetal1. DRC of ``signoff/rf.toml`` finds no violation.
   * - The pad lifted S11 above the -14 dB that Lg had been tuned for
     - The pad and its ESD pair add 85 fF across the source and Cin's
       bottom plate 30 fF more, which moved S11 by up to +5.1 dB. The
       worst figure became -12.87 dB (third range, ff_cold) in the
       clean-clone CI run of 66bc688, against the -14 dB that the
       comment on Lg in ``ip/lna_top.sp`` still promised.
     - Lg of 5.6 and 6.0 nH restored -14.65 and -16.43 dB but cost 0.08
       and 0.18 dB of noise figure at ss_hot (``signoff sim`` of
       ``sp_hg``, ``sp_lg``, ``sp_vlg`` and ``noise_hg`` at four
       corners). Lg stays at 5.2 nH with 5.9 dB of margin on the -7 dB
       limit, and the comment now gives -12.8 dB.
   * - The model benches stopped on the schematic
     - Their ``.nodeset`` lines name the range logic by its extracted
       net names (``xcore.xsteer_hg``), and on the schematic ngspice
       stopped at line 8 of ``core_op_high.sp`` (``signoff sim
       --schematic`` of ``model`` and ``model_vlg`` at four corners),
       where a code comment had said that the lines are ignored there.
     - Not changed, because sign-off judges the extracted blocks only.
       The comment in ``lna/blocks.py`` and the README now say that the
       model benches run on the extracted core only, and the README's
       results give no schematic figure for the model rows.
   * - The crossings test failed once ``pd_gate`` was added
     - The fixture of ``tests/test_crossings.py`` printed no ``pd_gate``,
       which the crossings table now reads, so three of its tests failed.
     - The fixture prints it.
   * - After the inductors were given their temperature coefficient,
       S21 kept less than 1 dB over its limit at 85 C
     - A Q of 6.8 at 85 C took 1.1 dB from ``rf_hg_s21`` and
       ``hg_s21`` at ss_hot, to 12.91 dB and 14.00 dB, and
       ``hg_s21`` at ss_hot_fastrc fell to 12.86 dB (``signoff sim`` of
       ``sp_hg`` on ``signoff/lna.toml``, ``signoff/rf.toml`` and
       ``crossings/crossings.toml`` on the commit of the coefficient). At
       -40 C the Q of 10 raised S21 by 1.3 dB, and the high-gain IIP3
       fell to -13.18 dBm at ss_cold and -10.24 dBm at ff_cold.
     - Rp is an rsil, whose +3100 ppm/K follows Ld's loss, so the tank's
       loss holds flatter over temperature (attempt 2 below).
   * - High-gain IIP3 at ss_cold, before any attempt
     - With the inductors over temperature and the sink at L = 0.5 um,
       ``iip3_hg`` reads -9.56, -8.66, -13.18 and -10.24 dBm at tt,
       ss_hot, ss_cold and ff_cold, at a two-tone gain of 15.64, 14.01,
       17.34 and 16.90 dB, so the output-referred IP3 is +6.08, +5.35,
       +4.16 and +6.66 dBm. The buffer and bias draw 3.78, 3.45, 3.37 and
       4.13 mA (``tran``). ss_cold pays twice, with the highest gain and
       the lowest output figure.
     - Three attempts, in the order of the levers below, each run with
       ``iip3_hg``, ``sp_hg`` and ``tran`` at the four corners, ``sp_hg``
       of ``signoff/rf.toml`` and ``sp_hg`` at the five crossings, both
       blocks extracted with the pad at rfin.
   * - Attempt 1: the sink's current and headroom at ss_cold
     - At L = 0.5 um the sink's 35:1 ratio moves with so, which sits
       0.17 V below nb at ss_cold and 0.21 V above it at ff_cold, so M5
       carried 0.94 and 1.07 times its diode's share. On the schematic
       an ideal 3.53 mA sink in place of M5 raised the IIP3 by 1.8 dB at
       tt and 2.7 dB at ss_cold. Of that, about 0.8 dB came back when
       M5's devices stood beside it switched off, so the sink's drain
       capacitance costs about 0.8 dB, and at tt its output conductance
       about 1.0 dB more. Eleven percent more sink current gave +0.56 dB. A
       wide-swing cascode held the current at ss_cold (+0.2 mA) but
       read -0.06 dB at ss_cold and -0.33 dB at tt, because its own drain
       sits at so. Twice M5's width lost 0.6 dB, and half its width and
       length 0.4 dB.
     - Kept: M5 and M5r at L = 1 um (drawn in two rows), where 1.5 and
       2 um lost 0.6 to 1.3 dB at ss_hot on the schematic. Extracted,
       the IIP3 reads -9.17, -8.60, -12.66 and -9.78 dBm (output IP3
       +6.71, +5.63, +5.02, +7.35 dBm), the buffer and bias draw 3.70,
       3.42, 3.40 and 4.00 mA, and the supply power at tt falls from
       7.53 to 7.44 mW. ``rf_hg_s21`` reads 13.19 dB at ss_hot and
       ``hg_s21`` 13.05 dB at ss_hot_fastrc.
   * - Attempt 2: a flatter gain over temperature
     - Rp as an rppd is nearly flat over temperature while Ld's loss
       rises 3.0e-3/K, so the gain falls 3.5 dB from ss_cold to ss_hot
       after attempt 1.
     - Kept: Rp as two rsil legs of 19.8 um (0.55 kohm at 27 C), on
       attempt 1. The IIP3 reads -9.35, -9.32, -11.84 and -8.82 dBm at a
       gain of 16.00, 14.86, 16.93 and 16.17 dB (output IP3 +6.65,
       +5.54, +5.09, +7.35 dBm). S21 gains 0.6 dB at ss_hot
       (``rf_hg_s21`` 13.81 dB) and loses 0.8 dB at ss_cold, and
       ``hg_s21`` at ss_hot_fastrc reads 13.56 dB, where the rsil's
       fast corner (-14 %) takes more than the rppd's (-10 %).
   * - Attempt 3: the gain to spare
     - After attempt 2 the lowest S21 of ``hg_s21`` at the corners,
       ``rf_hg_s21`` at the corners and ``hg_s21`` at the crossings is
       13.56 dB (ss_hot_fastrc), which leaves 0.56 dB beyond 1 dB over
       the limit.
     - Kept: Rp's legs shortened to 16.8 um (0.49 kohm). The IIP3 reads
       -8.69, -8.82, -11.01 and -8.05 dBm at a gain of 15.39, 14.40,
       16.21 and 15.45 dB (output IP3 +6.70, +5.58, +5.20, +7.40 dBm),
       with ``hg_s21`` 13.10 dB at ss_hot_fastrc, ``rf_hg_s21`` 13.38 dB
       at ss_hot and 7.44 mW at tt. The stretch row is met at tt,
       ss_hot and ff_cold and missed by 1.0 dB at ss_cold.
   * - High-gain IIP3 at ss_cold after the three attempts
     - The stretch needs +6.21 dBm of output IP3 at ss_cold's 16.21 dB,
       1.0 dB above the +5.20 dBm that the follower gives there, or
       1.0 dB less gain. No gain is left: ss_hot_fastrc keeps 0.10 dB
       beyond its 1 dB. The output IP3 rose about 0.75 dB for each dB of
       sink current (attempt 1), so 1.0 dB takes about 16 % more current,
       0.6 mA in the buffer and about 0.7 mW at tt, which would raise the
       supply power from 7.44 to about 8.1 mW against the 7.53 mW that
       the IIP3 work may not exceed. The sink's own distortion, which an
       ideal sink removes, cannot be bought back by a cascode at
       1.08 V, because the cascode's drain takes M5's place at so.
     - Left in ``signoff/pending`` at -11.01 dBm, with this analysis in
       support of marking the row out of reach. A follower with local
       feedback (a flipped-voltage follower) would hold M4's current
       against the load's, but it is a new output stage and was not
       tried.
   * - The third range's model bench stopped at ff_cold
     - With the inductors' Q of 10 at -40 C, the model's compression
       sweep swung M1's gate by 0.86 to 0.93 V at ff_cold before the
       third range's gain had fallen 1.5 dB, past the 0.8 V of the
       core's DC sweep, and ``model_vlg`` exited with "swing 0.926 is
       outside the swept curve", so ``vlg_model_agreement`` had no value
       (``signoff run --only spec`` of d8ae73b, and the clean-clone CI
       run of 885ab4d). A DC sweep of 1.2 V either way let the bench
       finish, but past about 0.8 V the model's a2 term, a power series
       in the swing, made the third range's gain rise by 4 dB, so it
       was dropped.
     - The DC sweep stays at 0.8 V. The bench reports a large-signal
       level that the model does not reach within the sweep ("not
       computed", in its log) and leaves it out, and the datasheet
       gives it as beyond the sweep. ``model_vlg`` at ff_cold then reads
       0.16 dB (``signoff sim``), without the third range's P1dB.
   * - The highest-input bench stopped in the third range at ff_cold
     - ``make highest`` on commit 1b92c1b (the circuits of 53a7b40, with
       the inductors over temperature) stopped in the step at +3 dBm
       with "timestep too small" at 107 ns, and again so with SPARSE in
       place of KLU. M1's gate peaked at 1.28 V at +2 dBm, so the level
       at which it reaches 1.32 V lies between +2 and +3 dBm. The table
       step of ``make highest`` then failed, because that run printed
       no level, and ``doc/highest.rst`` was not rewritten.
     - Not mended. The other five runs of the same make read +3.02 and
       +1.17 dBm in high gain, +3.68 and +2.78 dBm in low gain and
       +3.39 dBm in the third range at ss_hot and ff_cold, and the
       README and datasheet give them beside ``doc/highest.rst``, whose
       figures are those of commit 66bc688 with the Q fixed at 8.
