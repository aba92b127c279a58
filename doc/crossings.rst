=================================
lna2g4 at the crossings of ranges
=================================

The benches ``sp_hg``, ``sp_lg``, ``step``, ``noise_hg``, ``tran``, ``powerdown``, ``step_vlg``, ``supply`` were run
once on the extracted core by ``make crossings`` on commit 66f6b43 (2026-12-24), at the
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
     - 14.73
     - 13.63
     - 16.89
     - 15.03
     - 15.79
   * - step_min
     - >= 8 dB
     - 10.28
     - 10.30
     - 10.11
     - 10.22
     - 10.34
   * - step_max
     - <= 12 dB
     - 10.30
     - 10.35
     - 10.31
     - 10.38
     - 10.49
   * - hg_nf
     - <= 5 dB
     - 2.01
     - 2.98
     - 2.04
     - 2.92
     - 2.78
   * - hg_s11
     - <= -7 dB
     - -17.77
     - -17.73
     - -22.08
     - -24.65
     - -21.57
   * - lg_s11
     - <= -7 dB
     - -15.79
     - -15.59
     - -20.55
     - -18.78
     - -16.67
   * - hg_k
     - >= 1
     - 33.23
     - 32.18
     - 28.30
     - 27.07
     - 24.68
   * - hg_delta
     - <= 1
     - 0.97
     - 0.97
     - 0.97
     - 0.97
     - 0.97
   * - lg_k
     - >= 1
     - 267.63
     - 269.20
     - 254.20
     - 246.62
     - 232.83
   * - lg_delta
     - <= 1
     - 0.97
     - 0.97
     - 0.97
     - 0.97
     - 0.97
   * - function
     - >= 12 dB
     - 15.17
     - 14.08
     - 16.82
     - 15.20
     - 15.97
   * - function_step
     - >= 8 and <= 12 dB
     - 10.20
     - 10.25
     - 10.04
     - 10.20
     - 10.32
   * - pd_current
     - <= 1 uA
     - 0.02
     - 0.04
     - 0.04
     - 0.53
     - 0.56
   * - iref_max
     - <= 1.32 V
     - 0.60
     - 0.66
     - 0.52
     - 0.57
     - 0.58
   * - supply_s21_shift
     - <= 0.3 dB
     - 0.13
     - 0.14
     - 0.06
     - 0.07
     - 0.08
   * - supply_step_shift
     - <= 0.3 dB
     - 0.01
     - 0.01
     - 0.02
     - 0.02
     - 0.02
   * - supply_k
     - >= 1
     - 36.75
     - 35.54
     - 31.79
     - 30.15
     - 27.65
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
     - 0.46
     - 0.40
     - 0.41
   * - vlg_step_min
     - >= 8 dB
     - 9.77
     - 9.66
     - 9.49
     - 9.39
     - 9.31
   * - vlg_step_max
     - <= 12 dB
     - 9.85
     - 9.76
     - 9.52
     - 9.50
     - 9.44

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
     - 2.214
     - 2.291
     - 2.725
     - 2.601
     - 3.036
   * - tran.core_shift_pct
     - -0.014
     - -0.094
     - 0.317
     - -0.068
     - -0.069
   * - tran.x_min
     - 0.282
     - 0.324
     - 0.559
     - 0.406
     - 0.594
   * - tran.vcas_min
     - 1.079
     - 1.079
     - 1.319
     - 1.079
     - 1.319

Every row is met at every crossing.
