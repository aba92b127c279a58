=================================
lna2g4 at the crossings of ranges
=================================

The benches ``sp_hg``, ``sp_lg``, ``step``, ``noise_hg``, ``tran``, ``powerdown``, ``step_vlg``, ``supply`` were run
once on the extracted core and RF block, with the chip's pad at rfin, by ``make crossings``
on commit 7a6f279 (2026-12-24), at the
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
     - 14.67
     - 13.58
     - 16.79
     - 14.97
     - 15.71
   * - step_min
     - >= 8 dB
     - 10.24
     - 10.27
     - 10.08
     - 10.19
     - 10.30
   * - step_max
     - <= 12 dB
     - 10.26
     - 10.32
     - 10.26
     - 10.34
     - 10.45
   * - hg_nf
     - <= 5 dB
     - 2.03
     - 3.01
     - 2.04
     - 2.94
     - 2.80
   * - hg_s11
     - <= -7 dB
     - -15.38
     - -15.07
     - -22.57
     - -19.62
     - -18.11
   * - lg_s11
     - <= -7 dB
     - -13.86
     - -13.50
     - -17.79
     - -15.89
     - -14.51
   * - hg_k
     - >= 1
     - 21.94
     - 22.37
     - 20.05
     - 20.18
     - 18.42
   * - hg_delta
     - <= 1
     - 0.97
     - 0.97
     - 0.97
     - 0.97
     - 0.97
   * - lg_k
     - >= 1
     - 121.30
     - 129.79
     - 118.03
     - 126.03
     - 116.44
   * - lg_delta
     - <= 1
     - 0.97
     - 0.97
     - 0.97
     - 0.97
     - 0.97
   * - function
     - >= 12 dB
     - 15.12
     - 14.03
     - 16.72
     - 15.13
     - 15.89
   * - function_step
     - >= 8 and <= 12 dB
     - 10.16
     - 10.21
     - 10.00
     - 10.16
     - 10.28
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
     - 0.14
     - 0.15
     - 0.06
     - 0.08
     - 0.08
   * - supply_step_shift
     - <= 0.3 dB
     - 0.02
     - 0.02
     - 0.02
     - 0.02
     - 0.02
   * - supply_k
     - >= 1
     - 21.05
     - 20.63
     - 20.98
     - 19.71
     - 18.50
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
     - 9.74
     - 9.63
     - 9.47
     - 9.36
     - 9.29
   * - vlg_step_max
     - <= 12 dB
     - 9.82
     - 9.73
     - 9.49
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
     - 2.214
     - 2.290
     - 2.725
     - 2.601
     - 3.036
   * - tran.core_shift_pct
     - -0.014
     - -0.089
     - 0.325
     - -0.064
     - -0.063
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
