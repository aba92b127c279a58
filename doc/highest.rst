====================================================
lna2g4: the input at which M1's gate peaks at 1.32 V
====================================================

The bench ``highest`` was run once with both blocks extracted and the
chip's pad at rfin by ``make highest`` on commit 66bc688 (2026-12-25), in every
range at the corners below. Its tone rises in steps of 1 dB of
available power from a 50 ohm source through the pad, and M1's peak
gate voltage is read in each step. The
level given is the input at which that peak reaches 1.32 V,
interpolated between steps. It is not a rating for the IP, because the
cascode, steering and follower devices exceed 1.32 V between their
terminals at far lower inputs, which this bench does not read
(datasheet section 7.6). This file was typed from those runs by
``lna/highest.py``.

The corners are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Conditions
   * - ss_hot
     - ss, 1.08 V, 85 C, res, cap and hbt wcs
   * - ff_cold
     - ff, 1.32 V, -40 C, res, cap and hbt bcs

That input is given below for each range at each corner, with the lower
of the two.

.. list-table::
   :header-rows: 1

   * - Range
     - ss_hot (dBm)
     - ff_cold (dBm)
     - Lower of the two (dBm)
   * - high
     - 2.7
     - 1.6
     - 1.6
   * - low
     - 3.5
     - 2.9
     - 2.9
   * - third
     - 3.2
     - 2.5
     - 2.5

M1's peak gate voltage at -10 dBm is given below.

.. list-table::
   :header-rows: 1

   * - Range
     - ss_hot (V)
     - ff_cold (V)
   * - high
     - 0.716
     - 0.683
   * - low
     - 0.727
     - 0.700
   * - third
     - 0.729
     - 0.701
