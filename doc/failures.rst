==============================
lna2g4 design failures and fixes
==============================

Each design failure met while building lna2g4 is kept here with its cause
and fix, in the order in which it was met.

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
     - M6 and M7 lengthened to 4 um, which leaves about 4 % of movement.
       A cascode would remove it but has no headroom at 1.08 V.
   * - Gain step 9.8 dB with M3:M2 at 21:9
     - In the low-gain range x rises by about 0.12 V and M1's current by
       5 to 9 %, so the step falls about 0.65 dB short of
       20 log((W2 + W3)/W2).
     - M3 widened to 22 fingers, which gives 10.05 dB at tt on the
       steering fixture and 10.3 dB in the whole circuit.
   * - First integration peaked at 12 dB near 2.27 GHz
     - The tank capacitance was set before the buffer's input
       capacitance was known, and a 195 ohm Rp loaded the tank more than
       the gain budget allows.
     - Ct reduced from 0.86 pF to 0.70 pF, Rp raised to about 390 ohm and
       Lg reduced from 7.3 nH to 7.0 nH. S21 is then 15.3 dB at
       2.44 GHz with S11 of -20 dB at tt.
   * - M1 ran 7 % low at tt and 14 % low at ss_hot in the whole circuit
     - The M2 copy of the replica carried less than half the current
       density of M2, so the replica sat above x, and the lumped Ls model
       holds its 2.44 GHz loss at DC, which drops 4 mV under M1's source.
     - The M2 copy narrowed to 2.25 um, the current density of an M2
       finger. M1 then runs within -7 to +4 % of 2.5 mA (operating
       points at the four corners).
