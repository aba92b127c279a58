==============================
lna2g4 design failures and fixes
==============================

Each design failure met while building lna2g4 is kept here with its cause
and fix, in the order in which it was met. Every figure below comes from
ngspice on the schematic, either from a block's own fixture while it was
designed or from ``signoff sim`` of the whole circuit, as each row says.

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
