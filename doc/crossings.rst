=================================
lna2g4 at the crossings of ranges
=================================

The benches ``sp_hg``, ``sp_lg``, ``step``, ``noise_hg``, ``tran``, ``powerdown``, ``step_vlg``, ``supply`` were run
once on the extracted core and RF block, with the chip's pad at rfin, by ``make crossings``
on commit 9412155 (2026-12-25), at the
5 crossings of the specification's ranges listed below. This file was typed
from those runs by ``lna/crossings.py``.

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
   * - ff_hot_highvdd
     - ff, 1.32 V, 85 C, res and cap typical (the worst leakage)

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
     - ff_hot_highvdd
   * - hg_s21
     - >= 12 dB
     - 14.35
     - 13.10
     - 16.79
     - 14.43
     - 15.16
   * - step_min
     - >= 8 dB
     - 10.18
     - 10.20
     - 10.06
     - 10.12
     - 10.22
   * - step_max
     - <= 12 dB
     - 10.21
     - 10.26
     - 10.23
     - 10.26
     - 10.37
   * - hg_nf
     - <= 5 dB
     - 1.89
     - 3.26
     - 1.85
     - 3.17
     - 3.03
   * - hg_s11
     - <= -7 dB
     - -15.94
     - -15.00
     - -24.58
     - -19.25
     - -17.64
   * - lg_s11
     - <= -7 dB
     - -14.38
     - -13.34
     - -18.78
     - -15.62
     - -14.25
   * - hg_k
     - >= 1
     - 24.93
     - 24.49
     - 19.68
     - 21.80
     - 19.89
   * - hg_delta
     - <= 1
     - 0.97
     - 0.97
     - 0.97
     - 0.97
     - 0.97
   * - lg_k
     - >= 1
     - 131.88
     - 134.66
     - 112.13
     - 129.19
     - 118.94
   * - lg_delta
     - <= 1
     - 0.97
     - 0.97
     - 0.97
     - 0.97
     - 0.97
   * - function
     - >= 12 dB
     - 14.68
     - 13.48
     - 16.74
     - 14.54
     - 15.28
   * - function_step
     - >= 8 and <= 12 dB
     - 10.12
     - 10.15
     - 9.99
     - 10.10
     - 10.21
   * - pd_current
     - <= 1 uA
     - 0.02
     - 0.05
     - 0.04
     - 0.53
     - 0.56
   * - pd_gate
     - <= 0.05 V
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - iref_max
     - <= 1.32 V
     - 0.60
     - 0.66
     - 0.52
     - 0.57
     - 0.58
   * - supply_s21_shift
     - <= 0.3 dB
     - 0.16
     - 0.15
     - 0.03
     - 0.08
     - 0.09
   * - supply_step_shift
     - <= 0.3 dB
     - 0.01
     - 0.02
     - 0.02
     - 0.02
     - 0.02
   * - supply_k
     - >= 1
     - 18.93
     - 19.06
     - 19.11
     - 18.22
     - 17.09
   * - supply_delta
     - <= 1
     - 0.97
     - 0.97
     - 0.97
     - 0.97
     - 0.97
   * - supply_dump_headroom
     - >= 0.35 V
     - 0.56
     - 0.51
     - 0.45
     - 0.40
     - 0.41
   * - vlg_step_min
     - >= 8 dB
     - 9.76
     - 9.63
     - 9.48
     - 9.38
     - 9.31
   * - vlg_step_max
     - <= 12 dB
     - 9.83
     - 9.72
     - 9.50
     - 9.47
     - 9.40

The transient also prints M1's current, its shift between the ranges and
the headroom after the range switch.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_fastrc
     - ss_hot_fastrc
     - ff_cold_slowrc
     - ff_hot_lowvdd
     - ff_hot_highvdd
   * - tran.core_hg_ma
     - 2.257
     - 2.258
     - 2.782
     - 2.562
     - 2.986
   * - tran.core_shift_pct
     - -0.019
     - -0.080
     - 0.326
     - -0.052
     - -0.053
   * - tran.x_min
     - 0.280
     - 0.325
     - 0.557
     - 0.407
     - 0.596
   * - tran.vcas_min
     - 1.079
     - 1.079
     - 1.319
     - 1.079
     - 1.319

Every row is met at every crossing.
