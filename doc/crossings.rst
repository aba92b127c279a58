=================================
lna2g4 at the crossings of ranges
=================================

The benches ``sp_hg``, ``sp_lg``, ``step``, ``noise_hg`` and ``tran`` were run
once on the extracted core by ``make crossings``, at the four crossings of the
specification's ranges listed below. This file was typed from those runs by
``lna/crossings.py``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Conditions
   * - ss_cold_fastrc
     - ss, 1.08 V, -40 C, res and cap bcs
   * - ss_hot_fastrc
     - ss, 1.08 V, 85 C, res and cap bcs
   * - ff_cold_slowrc
     - ff, 1.32 V, -40 C, res and cap wcs
   * - ff_hot_lowvdd
     - ff, 1.08 V, 85 C, res and cap typical

Every row of the specification that these benches judge is given below at
each crossing, with its limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_fastrc
     - ss_hot_fastrc
     - ff_cold_slowrc
     - ff_hot_lowvdd
   * - hg_s21
     - >= 12 dB
     - 14.73
     - 13.65
     - 16.89
     - 15.04
   * - step_min
     - >= 8 dB
     - 10.51
     - 10.54
     - 10.42
     - 10.53
   * - step_max
     - <= 12 dB
     - 10.52
     - 10.58
     - 10.60
     - 10.67
   * - hg_nf
     - <= 5 dB
     - 2.00
     - 2.96
     - 2.03
     - 2.90
   * - hg_s11
     - <= -7 dB
     - -17.88
     - -17.76
     - -22.33
     - -24.76
   * - lg_s11
     - <= -7 dB
     - -15.88
     - -15.66
     - -20.75
     - -18.89
   * - hg_k
     - >= 1
     - 32.90
     - 31.83
     - 28.06
     - 26.81
   * - hg_delta
     - <= 1
     - 0.97
     - 0.97
     - 0.97
     - 0.97
   * - lg_k
     - >= 1
     - 271.64
     - 274.71
     - 261.45
     - 254.58
   * - lg_delta
     - <= 1
     - 0.97
     - 0.97
     - 0.97
     - 0.97
   * - function
     - >= 12 dB
     - 15.17
     - 14.10
     - 16.82
     - 15.21
   * - function_step
     - >= 8 and <= 12 dB
     - 10.42
     - 10.49
     - 10.32
     - 10.50

The transient also prints M1's current, its shift between the ranges and
the headroom after the range switch.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_fastrc
     - ss_hot_fastrc
     - ff_cold_slowrc
     - ff_hot_lowvdd
   * - tran.core_hg_ma
     - 2.216
     - 2.292
     - 2.728
     - 2.603
   * - tran.core_shift_pct
     - 0.162
     - 0.190
     - 0.490
     - 0.292
   * - tran.x_min
     - 0.297
     - 0.336
     - 0.585
     - 0.419
   * - tran.vcas_min
     - 1.076
     - 1.077
     - 1.316
     - 1.076

Every row is met at every crossing.
