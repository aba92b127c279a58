=========================================
lna2g4 design review findings and status
=========================================

1. Findings
===========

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
     - ``core.limits.toml`` is to be locked before the layout work starts.
     - Not yet run: the core is not drawn and ``signoff/core.toml`` does
       not exist. Listed in ``signoff/pending`` as ``core_layout``.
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
       model's list of noise terms is not built yet (``model`` in
       ``signoff/pending``).
   * - DR-8
     - One multi-finger rfmode=1 M1 carries about 42 ohm of gate
       resistance and adds 0.5 dB of NF.
     - minor
     - M1 is 60 single-finger rfmode=1 instances with no m=
       (``ip/cs_cascode.sp``).
     - ``noise_hg`` on the schematic. The extracted core is not drawn yet,
       so the comparison with it is not yet run.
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
       ``lna_top`` joins the blocks.
     - Not yet run: the model and the faults are not built yet
       (``model``, ``fault_block``, ``fault_joint`` in
       ``signoff/pending``).
   * - DR-12
     - A ``tran`` that reads the gain before the gate of M1 settles reads
       a moving bias, and 1 ps steps for 600 ns do not fit the CI time.
     - minor
     - ``tran`` reads the high-gain gain from 380 ns, about six time
       constants of Rb (Cin + Ct) after the supply ramp ends at 120 ns,
       with steps of 5 to 10 ps. In a 1 us run at tt with no tone, M1's
       current was 0.7 % below its final value at 400 ns.
     - The CI wall time printed by ``.ci/run``.
