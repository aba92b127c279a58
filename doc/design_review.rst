=========================================
lna2g4 design review findings and status
=========================================

1. Findings on the plan
=======================

The plan of lna2g4 was reviewed against the specification before any
design work, and each finding is kept below with the test or run that
covers it. Severity is serious where the finding would have broken a row
or the sign-off, and minor where it moves a budget or a stretch row. A
finding whose part is not built yet says so in its last column.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-1
     - A cascoded M1 replica whose cascode gate comes from a mirror of the
       replica node is driven to the source's compliance when the
       reference is on before vdd, so vcas stays near 0.1 V and the core
       is dead.
     - serious
     - ``iref`` enters a plain NMOS diode that conducts with vdd at zero.
       vcas is vdd through an rppd with cap_cmim and carries no DC
       current. The replica is fed by a PMOS copy (``ip/bias.sp``).
     - ``tran`` turns the reference on before vdd ramps from zero, so
       ``function`` and ``function_step`` fail at every corner if the bias
       dies. ``make powerup`` runs the opposite order once at tt, and
       its result is recorded in the README.
   * - DR-2
     - A steering driver supplied from vcas drops vcas to a third by
       charge sharing when lg rises, and M1 leaves saturation.
     - serious
     - The inverters run from their own filtered supply ``vsth``
       (``ip/steer.sp``), never from the cascode gate net.
     - ``tran`` prints ``vcas_min`` and ``x_min`` after the switch, and
       ``function_step`` holds the step at every corner.
   * - DR-3
     - A source resistor held at 290 K with ``temp=`` is noisy at 317 K in
       ngspice 45 at 85 C, so NF reads about 0.2 dB low.
     - serious
     - ``noise_hg`` gives the source and load ``noisy=0`` and reads
       F = 1 + en^2/(4kT0 50 ohm) with T0 = 290 K (``lna/measure.py``).
     - ``tests/test_measure.py::test_pad_noise_through_ngspice``: a
       matched 3 dB pad at 85 C reads 3.49 dB within 0.05 dB.
   * - DR-4
     - ``signoff/core.toml`` (kind analog) cannot pass without locked
       limits of its own name.
     - serious
     - ``core.limits.toml`` was locked before the layout work and is
       copied unchanged into ``signoff/``.
     - ``signoff run signoff/core.toml`` in CI: DRC, LVS, extraction and
       the row ``core_hg_s21`` on the extracted core at four corners.
   * - DR-5
     - One NMOS diode cannot mirror into both M1 (L 0.13 um) and M5
       (L 0.5 um) without an error that moves with the corner.
     - serious
     - Each mirror has its own replica at the length and finger width of
       its device, fed by a PMOS copy of the reference (``ip/bias.sp``).
     - ``tran`` prints ``core_hg_ma`` and ``buffer_bias_hg_ma`` from the
       transient at every corner.
   * - DR-6
     - The match equations without Cin and the inductor losses give
       Re(Zin) near 65 ohm.
     - minor
     - Lg + Ls = (1/Ct + 1/Cin)/w0^2 and gm1 Ls/Ct = 50 ohm less the
       losses of Lg, Ls and the gate (``lna/sizing.py``).
     - ``sp_hg`` and ``sp_lg`` (``hg_s11``, ``lg_s11``), and the Re(Zin)
       column of ``lna/sizing.csv``.
   * - DR-7
     - The noise shares did not add up to the budget.
     - minor
     - The budget is kept as F - 1 terms.
     - ``noise_hg`` at every corner (``hg_nf``, ``hg_nf_stretch``). The
       bench ``model`` prints the model's noise terms of the high-gain
       range (Lg, gate resistance, M1, Ls and Rb, cascode, load, follower)
       at every corner, and the datasheet lists them at the four corners.
   * - DR-8
     - One multi-finger rfmode=1 M1 carries about 42 ohm of gate
       resistance and adds 0.5 dB of NF.
     - minor
     - M1 is 60 single-finger rfmode=1 instances with no m=
       (``ip/cs_cascode.sp``), drawn in fingers with gate contacts at both
       ends (``layout/input_stage.py``).
     - ``noise_hg`` on the extracted core at every corner in CI, and on
       the schematic and the extracted core at tt in the README.
   * - DR-9
     - x rises by about 0.12 V in the low-gain range and M1's current
       rises with it, so the ideal split overstates the step. The tables
       were planned at a Vds that M1 never sees.
     - minor
     - The tables are made at 0.45 V (tt) and 0.35 V (ss), and the
       M3:M2 ratio is set from the simulated step.
     - ``step`` with 30 mismatch samples (``step_min_mismatch``,
       ``step_max_mismatch``).
   * - DR-10
     - The high-gain IIP3 budget did not follow from its terms.
     - minor
     - The buffer current is the lever for both IIP3 rows.
     - ``iip3_hg`` (``hg_iip3_stretch``) and ``tran`` (``power``).
   * - DR-11
     - A slip inside a block is tracked by the model's own block runs, so
       ``model_agreement`` can never fail on it.
     - minor
     - The fault that must move a model figure is a slip in the way
       ``lna_top`` joins the blocks. The fault inside a block is caught
       by a transistor row instead.
     - ``tests/faults/tank_to_ground.patch`` (Ld returned to vss inside
       ``lc_load``) is caught by ``hg_s21`` in ``signoff run``.
       ``tests/faults/ls_digits_swapped.patch`` (Ls typed as 3.17 nH in
       ``lna_top``) is caught by ``model_agreement``.
       ``tests/faults/lg_digits_swapped.patch`` (Lg typed as 2.5 nH) moves
       S21 by only 0.4 dB, which ``model_agreement`` does not catch, so
       it is aimed at ``hg_s11``.
   * - DR-12
     - A ``tran`` that reads the gain before the gate of M1 settles reads
       a moving bias, and 1 ps steps for 600 ns do not fit the CI time.
     - minor
     - ``tran`` reads the high-gain gain from 480 ns, eight time
       constants of Rb (Cin + Ct) after the supply ramp ends at 120 ns,
       because at 380 ns the gain was still rising at ss_cold. The
       low-gain reading starts 215 ns after the switch. The time step is
       set as DR-18 gives.
     - The CI wall time printed by ``.ci/run``.

2. Findings on the first landed circuit
=======================================

The first landed circuit and the change of the steering cascode were
reviewed in the same way. The findings and where each is covered are
kept below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-13
     - M3 added beside M2 on x in the low-gain range let x rise, and M1's
       current grew by 10.7 % at tt (up to 16 % at ss).
     - serious
     - The cascode is split into a fixed group M2 (10 fingers) and a
       switched group of equal width, M2s (22 fingers, to out, gate vsh)
       and M3 (22 fingers, to vdd, gate vst), so the width on x is the
       same in both ranges (``ip/cs_cascode.sp``, ``ip/steer.sp``).
     - ``tran`` prints ``core_shift_pct`` at every corner in
       ``signoff run``, on the extracted core.
   * - DR-14
     - A switched group with its gate on vcas stays on in the low-gain
       range, so the step falls to 4.5 dB.
     - serious
     - M2s has its gate on vsh, which is 0 V in the low-gain range. vcas
       drives only M2 and the replica's cascode copy.
     - ``step`` (``step_min``, ``step_max``) at every corner and with 30
       mismatch samples.
   * - DR-15
     - The drains of M2s load out, the tank falls below the band and
       S21 at ss_hot loses its margin.
     - minor
     - Ct retuned with M2s on the schematic and again on the extracted
       out net (``ip/lc_load.sp``). M2s is drawn at the two ends of the
       cascode row, and only M2 and M3 are interleaved.
     - ``hg_s21`` in ``signoff/lna.toml`` and ``core_hg_s21`` in
       ``signoff/core.toml`` at ss_hot, extracted.
   * - DR-16
     - The replica's cascode copy at the current density of the first
       cut's M2 finger let M1 run 8 to 16 % above its sized current.
     - minor
     - The copy is 8 um, the density of one of the 32 conducting fingers
       (``ip/bias.sp``). It works in triode with its drain at M1's gate
       voltage, so rx stays below x (see ``doc/failures.rst``).
     - ``tran`` prints ``core_hg_ma`` and ``x_hg`` at every corner.
   * - DR-17
     - vcas had a 20 ns filter and vst two 4.5 ns poles, so supply
       ripple appeared between the cascode gates, and M2s's gate
       followed out through Cgd.
     - minor
     - vsh and vst each get 4.5 kohm and 4.4 pF (20 ns, 0.2 pF a finger),
       the time constant and the capacitance a finger of vcas.
     - ``step`` at every corner. ``make ripple`` (outside CI, tt,
       extracted core) reads 0.107 dB of low-gain gain modulation and
       0.055 degrees of phase modulation for 10 mV of ripple at 10 MHz,
       with sidebands at -44 dBc against a floor below -93 dBc without
       ripple. The datasheet records it (section 6).
   * - DR-18
     - ``tran`` took about 1100 s a corner and each two-tone bench about
       600 s on a loaded 8-core machine.
     - minor
     - ``tran`` starts its tone at 200 ns and runs with trapezoidal
       integration and a free step. The two-tone benches use a 5 ps step,
       the largest within 0.2 dB of 2 ps at tt (README, section 6).
     - ``.ci/run`` prints its wall time.

3. Findings on the modes and the supply decoupling
==================================================

The power-down, the third range and the supply decoupling were reviewed
before they were built, and one more measurement at review gave DR-26.
Each finding is covered as below. The figures that cover them are those
of ``signoff run signoff/lna.toml`` with both blocks extracted and the
chip's pad at rfin, in the clean-clone CI run of 66bc688, given in the
README (section 3) and the datasheet (section 5).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-19
     - A bank on vdd sized for the low-gain range cannot hold the third
       range, where 29 fingers dump against 3 that feed the load.
     - serious
     - M3 and M3a dump into their own node vdump, fed from vdd through two
       RC sections of 10 pF, first of 50 ohm and now of 30 ohm, which keeps
       M3's drain 0.35 V above x at the fast and hot crossings
       (``ip/supply.sp``). A bank of
       40 pF of cap_cmim sits on vdd, with 10 pF more behind a 5 ohm rppd
       that damps its resonance with the line. 20 pF left the step from
       low gain to the third range 0.5 dB off with the line
       (``doc/failures.rst``).
     - ``supply`` (``supply_s21_shift``, ``supply_step_shift``,
       ``supply_k``, ``supply_delta``, ``supply_dump_headroom``) in every
       range at every corner, and ``supply`` at the five crossings of
       ``make crossings`` (``doc/crossings.rst``).
   * - DR-20
     - A power-down switch in M6's source either leaves the reference no
       path while vdd is low or moves every bias current.
     - serious
     - The switch sits in M7's drain (Ms7, four 10 um fingers, under
       10 mV at 25 uA), and M6 stays a plain diode.
     - ``tran`` prints ``iref_max`` with the reference on before vdd
       (row ``iref_max``).
   * - DR-21
     - From high gain to the third range both switched pairs turn over,
       and while they cross only M2's three fingers carry M1's current.
     - serious
     - The pair of seven is driven through an rppd and cap_cmim of about
       87 ns ahead of its inverters, so it turns over 63 to 82 ns after
       the pair of 22 in both directions (schematic, tt to ss_cold).
     - ``wake`` switches from high gain to the third range and back and
       prints ``mode_x_min`` and both settling times at every corner.
   * - DR-22
     - M4 goes on charging so and Cout in weak inversion after the ramp,
       so a short bench reads the charging, not the off current.
     - minor
     - ``powerdown`` averages over 4.12 to 5.12 us after the ramp and over
       the same window after en falls, with a free step.
     - ``pd_current`` at every corner.
   * - DR-23
     - Entered from the ramp, rd and nb sit at vss with or without their
       pull-downs, so a missing pull-down is seen only when en falls from
       the on state.
     - minor
     - ``powerdown`` lets en fall from the on state and prints both
       readings. With every cascode gate held low in power-down (DR-26),
       a missing rd pull-down now costs only 9 nA at tt, so its planted
       fault is missed and listed in ``signoff/pending``. A second fault,
       the switch at the top of Rc tied on, is caught in both readings.
     - ``pd_current`` and the two ``[[fault]]`` entries of
       ``signoff/lna.toml``.
   * - DR-24
     - In power-down M6 keeps sinking the reference, 50 times the off
       budget.
     - serious
     - The system turns the reference off with en. The benches do so,
       and the datasheet states it as a pin condition.
     - ``pd_current`` reads vdd and iref together.
   * - DR-25
     - The plan said that the pair of seven adds seven drains to out.
     - minor
     - Text only. M2a takes seven of M2's places, so out keeps 32 drains,
       and M3a's seven sit on vdump.
     - None needed. LVS of ``signoff/core.toml`` matches the drawn row.
   * - DR-26
     - With the simple switches, the off current at ff, 1.32 V and 85 C
       is 3.7 uA, 2.9 uA of it in M5 and 0.75 uA in M1.
     - serious
     - A 350 um switch in M5's source (M5r's source shares it), and every
       cascode gate held low in power-down: vcas by a pull-down with the
       top of Rc switched off, vsh, vst, vah and vat by the range logic
       gated with enb.
     - ``powerdown`` at the crossing ff_hot_highvdd of ``make crossings``
       (``doc/crossings.rst``).

4. Findings on the room in CI
=============================

The clean-clone run of the modes took 1720 s of CI's 30 minutes, and one
of its planted faults failed in its build. DR-27 came from that run, and
DR-28 from the review of the CI budget that the RF block needs. The
project's times below were measured on a clean clone with an empty HOME
and ``../shared`` beside it, on 8 cores on which no other job was started.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-27
     - The kit's PCell loader writes its preprocessed modules to fixed
       names in the system's temporary folder and deletes them, so the
       faults' layout builds, which sign-off runs side by side, deleted
       each other's files. ``rd_pulldown_missing`` was judged on a crash
       (FileNotFoundError on ``SVaricap_code.py``), not on its row.
     - serious
     - Each PCell run of ``layout/kit.py`` gets its own temporary folder
       (``TMPDIR``), removed after it.
     - Three clean clones running ``make gds`` at once, twice: 6 good
       builds of 6 (5 of 6 before the fix, one FileNotFoundError on
       ``bondpad_code_pre.py``). In the clean-clone CI runs of 52102d6
       and 66bc688 every fault was judged on its row, and none failed in
       its build.
   * - DR-28
     - The spec took 1048 s (about 8,400 CPU-seconds) and the faults
       625 s, against budgets of 700 s and 300 s. ``tran`` and ``wake``
       held more than half of the spec, and the Ls fault's model bench
       ran its block runs one after another and solved its operating
       points by gmin stepping.
     - serious
     - ``tran``'s tone is on only around its two readings (a third of the
       time, the gains within 0.01 dB); the two-tone benches run by
       trapezoidal integration at 10 ps (half the time, IIP3 within
       0.02 dB of gear at 5 ps, the reading of 20 to 70 ns unchanged);
       the own rows are ordered longest bench first, so ``wake`` starts
       early; the model bench runs its block runs three at a time, and
       presets the range logic so that its operating points solve
       without gmin stepping.
     - ``.ci/run`` on a clean clone of 52102d6: spec 501 s, faults
       191 s, the whole run 724 s. On a clean clone of 66bc688, with
       both blocks extracted and the pad in every testbench: spec 603 s,
       faults 206 s, the whole run 845 s, tabled in the README
       (section 4).

5. Findings on the RF block, the pad and the views
==================================================

The plan's section on the RF block, the chip's pad and the abstracts was
read against the specification and the kit's model files before they were
built, and gave DR-29 and DR-30. Both blocks, the pad and the abstracts
were then built as below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-29
     - The plan gave the pad's ESD pair as the input's limit near
       +4 dBm. The kit's ``diodevss_2kv`` passes nanoamperes at 0.5 V,
       and M1's gate, which swings about twice the pad's amplitude,
       reaches 1.32 V below +4 dBm.
     - minor
     - The datasheet gives the input at which M1's peak gate voltage
       reaches 1.32 V, in each range.
     - ``make highest`` (``doc/highest.rst``), run once on commit 66bc688
       on 2026-12-25 with both blocks extracted and the pad at rfin, at
       ss_hot and ff_cold: +1.6, +2.9 and +2.5 dBm in high gain, low gain
       and the third range, ff_cold setting each. Rerun on commit 1b92c1b
       with the inductors over temperature: +1.2 and +2.8 dBm, and
       between +2 and +3 dBm in the third range, whose run at ff_cold
       stopped (``doc/failures.rst``).
   * - DR-30
     - An abstract with obstructions only on drawn metal leaves
       TopMetal2 open over the top plates of Cin, Cout and Ct, where a
       router's wire across ``gi`` would couple a clock harmonic into
       the input.
     - serious
     - ``layout/lef.py`` writes each block's abstract with one
       obstruction over the whole outline on every routing layer from
       Metal1 to TopMetal2, and pins on the metal under each label.
     - signoff's ``lef`` check in ``signoff/core.toml`` and
       ``signoff/rf.toml`` (3 of 3 items passed in each), the abstracts
       of ``make gds`` read (seven OBS layers over the whole outline of
       each block), and ``tests/test_lef.py``.
   * - DS-1
     - The datasheet called M1's 1.32 V input a rating, gave corner-only
       S11 and off current as features and left ``vss``'s series
       inductance unstated.
     - serious
     - Sections 1, 2, 5.4 and 7.6 state each condition.
     - Documents only, no run.

6. Findings from a router trial
===============================

A chip router was run on both abstracts as an integrator would run it,
and gave DR-31, which was fixed as below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-31
     - The ports of ``lna_core`` lie inside its outline under OBS on
       every layer, and OpenROAD's detailed router finds no access point
       for ``en``. Pins at the edge alone are not enough, because each
       pin would still sit inside the OBS of its own layer.
     - serious
     - Every port of both blocks is carried to the outline, the RF nets
       and the supplies on TopMetal2 and the core's static pins on
       Metal3 (``layout/core.py``, ``layout/rf.py``). ``layout/lef.py``
       cuts each pin out of the OBS of its own layer, grown by one
       routing pitch, keeps every other layer whole and keeps the
       capacitor plates covered on TopMetal1 and TopMetal2 (DR-30). It
       fails if other metal lies in a cut-out.
     - ``tests/test_lef.py`` (every pin touches the outline, no OBS within
       its layer's spacing of a pin, known-answer cases of each fault),
       signoff's ``lef`` check in ``signoff/core.toml`` and
       ``signoff/rf.toml``, and ``make route-trial``, in which both
       blocks route with no violation.

7. Findings on linearity over temperature and the power-down state
==================================================================

The plan's section on linearity at every corner, a defined power-down and
reachable abstracts was read against the specification, the built
circuits and the kit's resistor models before it was built, and gave
DR-32 to DR-35 beside DR-31 above. They were fixed as below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-32
     - The pull-down on ``rd`` sets M1's gate at 0 V in power-down, but no
       row held it. With it left out, ``pd_current`` read 50.0 nA
       against 40.6 nA and passed, so the planted fault was a listed
       miss and ``signoff/lna.toml`` could never be signed off.
     - serious
     - Own row ``pd_gate``: M1's gate (``v(xdut.gl)``) at most 50 mV at
       the end of each power-down reading of ``powerdown``.
     - ``pd_gate`` at four corners and at the five crossings
       (``doc/crossings.rst``), and the fault ``rd_pulldown_missing``
       caught on it in the clean-clone CI run of 6d36369 (0.47 to
       0.58 V over the corners, against 4 µV or less without the
       fault), so ``signoff/lna.toml`` ends SIGNOFF PASS.
   * - DR-33
     - ``ind_q8`` kept its 2.44 GHz loss at every temperature, so Q
       stayed 8 at 85 °C and −40 °C, every hot figure was optimistic
       and every cold one pessimistic.
     - serious
     - The loss has tc1 = 3.0·10⁻³/K (Q about 6.8 at 85 °C and 10 at
       −40 °C), and the model's Lg, Ls and Ld follow it at the corner's
       temperature (``Design.at_temperature``).
     - Every row rerun with the coefficient alone on commit d8ae73b
       (README section 3, each row's move at each corner, and the
       third range's model bench mended, ``doc/failures.rst``),
       ``tests/test_model.py`` (the loss's Q of 8, 10.0 and 6.8
       at 27, −40 and 85 °C), and ``make crossings``.
   * - DR-34
     - Less nominal gain was to spend the margin of ``hg_s21`` at
       ss_hot, but after DR-33 ``rf_hg_s21`` read 12.91 dB at ss_hot and
       ``hg_s21`` 12.86 dB at ss_hot_fastrc, so the gain lever had no
       headroom as planned.
     - serious
     - The lever's headroom is the lowest S21 of ``hg_s21`` at the
       corners, ``rf_hg_s21`` at the corners and ``hg_s21`` at the
       crossings, less 1 dB. It was taken only after the rsil Rp had
       raised the hot figures, and it was 0.56 dB then.
     - Each attempt ran ``signoff/rf.toml`` and ``sp_hg`` at all five
       crossings (``doc/failures.rst``); ``hg_s21`` at ss_hot_fastrc
       reads 13.10 dB and ``rf_hg_s21`` at ss_hot 13.38 dB after the
       last.
   * - DR-35
     - After DR-33 the stretch read −13.18 dBm at ss_cold and
       −10.24 dBm at ff_cold, and the plan's first two levers were
       expected to leave ss_cold near −11.5 dBm.
     - minor
     - The follower's sink first (M5 at L = 1 µm), then the rsil Rp,
       then the gain to spare, each recorded with the output IP3 and
       the follower's current per corner, and the analysis for
       ``out_of_reach`` written with them. The row is met at tt, ss_hot
       and ff_cold and missed by 1.0 dB at ss_cold (−11.01 dBm), where
       1.0 dB more would take about 0.7 mW beyond the power allowed.
     - Three attempts in ``doc/failures.rst``, each with ``iip3_hg`` at
       four corners, and ``hg_iip3_stretch`` in ``signoff/pending``.
