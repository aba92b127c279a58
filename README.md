# lna2g4

lna2g4 is a 2.4 GHz low-noise amplifier with two gain ranges, hard IP on IHP SG13G2 for the
receiver of an industrial wireless sensor node. It uses sg13_lv MOS only, from 1.08 to 1.32 V
and from −40 to 85 °C. The high-gain range gives at least 12 dB of S21 and sets the sensitivity.
The low-gain range takes about 10 dB of gain away while the input match is kept, so the receiver
stays out of compression when a nearby transmitter shares the band.

## 1. Design

The input device M1 is a common-source stage with inductive source degeneration (Ls) and a gate
inductor (Lg) that match it to 50 Ω through the DC block Cin. Its cascode M2 feeds a parallel LC
load (Ld, Ct, Rp). A steering cascode M3 shares the node x with M2 and has its drain on vdd. In the
low-gain range M3 is turned on and takes 23/32 of the signal current away from the load, while
the bias and the match of M1 stay as they are. A source follower (M4, with the sink M5) drives the
50 Ω load through Cout. A current-mirror bias, fed by a 50 µA reference, sets the currents of M1
and M5 through separate replicas.

```
 rfin -Cin- Lg -+- g --|M1|-- x --|M2|--- out -+- Ld || Ct || Rp --- vdd
                |  Cex |      |   (vcas)       +--|M4|-- so -Cout-- rfout
                |     src     +--|M3|-- vdd            |
           Rb --+      Ls        (vst)                 M5 (nb)
            |          vss
    bias:   iref -> M6 diode -> M7 -> PMOS diode -> 5 copies -> M1 replica (under an M2 copy on vcas) -> Rb -> g
                                                -> 4 copies -> M5 diode -> nb
            vdd -> rppd, cap_cmim -> vcas (no DC current)
    steer:  lg -> two inverters on their own filtered supply vsth -> rppd, cap_cmim -> vst
```

The circuits are SPICE subcircuits, one block a file, in `ip/`, with the reason for each size
beside the device. The inductors are lumped models
with a Q of 8 at 2.44 GHz (`ind_q8.sp`), because the kit has no inductor model. They stay outside
the drawn core with Cin, Cout and the LC load. Every other resistor and capacitor is the kit's
rppd or cap_cmim.

| File | Contents |
|---|---|
| `ip/cs_cascode.sp` | M1 as 60 single-finger rfmode=1 instances (no m=), M2 (9 fingers), Cex |
| `ip/lc_load.sp` | Ld (4 nH), Ct, Rp |
| `ip/steer.sp` | M3 (23 fingers against 9 in M2), the range inverters on `vsth`, the gate filter |
| `ip/sf_buffer.sp` | M4 (50 fingers), M5 (35 fingers of the bias diode's unit) |
| `ip/bias.sp` | reference diode, PMOS copies, M1 and M5 replicas, Rb, the vcas filter |
| `ip/ind_q8.sp` | lumped inductor with its 2.44 GHz series loss |
| `ip/lna_core.sp` | the core to be drawn: input stage, steering, buffer and bias, with estimated wire loads |
| `ip/lna_top.sp` | the IP: the core, Lg, Ls, the LC load, Cin, Cout and the wire loads of the lines |

Note that Cout sits in `lna_top.sp` beside Cin rather than in the buffer, because both large RF
capacitors stay outside the drawn core.

## 2. Ports

The ports of `lna_top` are listed below.

| Port | Direction | Description |
|---|---|---|
| `rfin` | input | 50 Ω RF input, DC-blocked inside the IP |
| `rfout` | output | drives the 50 Ω input of the next stage, DC-blocked inside the IP |
| `lg` | input | static range select at CMOS levels, 0 for high gain and vdd for low gain |
| `iref` | input | 50 µA reference current, sunk by a diode-connected NMOS |
| `vdd` | supply | 1.08 to 1.32 V |
| `vss` | supply | ground and substrate |

## 3. Results

The table below gives the worst figure of each row of the specification at each corner. Every
figure comes from the schematic of `lna_core` (no layout is drawn yet), simulated by
`signoff run signoff/lna.toml` on 2026-12-23 on the netlists of this commit, and was typed from
that run's `spec/values.csv` by `lna/results.py`. The corners are tt (1.20 V, 27 °C), ss_hot
(1.08 V, 85 °C), ss_cold (1.08 V, −40 °C) and ff_cold (1.32 V, −40 °C), with the passives at
their matching corners. The mismatch rows hold 30 fixed-seed samples at tt. The verdict of that
run is SIGNOFF OPEN: `model_agreement` has no model to judge yet and stands in `signoff/pending`.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|---|
| hg_s21 | >= 12 | dB | 15.66 | 14.16 | 15.30 | 15.82 | schematic |
| step_min | >= 8 | dB | 9.99 | 9.49 | 9.62 | 10.29 | schematic |
| step_max | <= 12 | dB | 10.18 | 9.72 | 9.83 | 10.37 | schematic |
| step_min_mismatch | >= 8 | dB | 9.77 (worst of 30) |  |  |  | schematic |
| step_max_mismatch | <= 12 | dB | 10.49 (worst of 30) |  |  |  | schematic |
| hg_nf | <= 5 | dB | 2.72 | 3.39 | 2.28 | 2.06 | schematic |
| lg_iip3 | >= -8 | dBm | -0.14 | -0.15 | -2.59 | -0.07 | schematic |
| hg_s11 | <= -7 | dB | -25.57 | -26.61 | -27.41 | -21.75 | schematic |
| lg_s11 | <= -7 | dB | -16.16 | -18.40 | -19.65 | -14.34 | schematic |
| hg_k | >= 1 |  | 22.39 | 28.54 | 27.90 | 17.73 | schematic |
| hg_delta | <= 1 |  | 0.97 | 0.96 | 0.97 | 0.98 | schematic |
| lg_k | >= 1 |  | 191.36 | 233.12 | 249.49 | 162.93 | schematic |
| lg_delta | <= 1 |  | 0.97 | 0.96 | 0.97 | 0.98 | schematic |
| power | <= 12 | mW | 7.79 |  |  |  | schematic |
| function_tt | >= 12 | dB | 15.60 |  |  |  | schematic |
| function | >= 12 | dB | 15.60 | 14.14 | 15.24 | 16.24 | schematic |
| function_step_tt | >= 8 and <= 12 | dB | 9.93 |  |  |  | schematic |
| function_step | >= 8 and <= 12 | dB | 9.93 | 9.36 | 9.43 | 10.23 | schematic |
| model_agreement | <= 1 | dB | not run | not run | not run | not run | |
| hg_nf_stretch (stretch) | <= 3.5 | dB | 2.72 |  |  |  | schematic |
| hg_iip3_stretch (stretch) | >= -10 | dBm | -10.22 | -9.61 | -11.81 | -10.20 | schematic |

|Δ| is highest at 0.1 GHz, where Cin and Cout reflect nearly all of the signal, and falls to 0.50
to 0.54 at 1 GHz. The stretch row on the high-gain IIP3 is missed at tt, ss_cold and ff_cold,
because the buffer at 3.5 mA sets it. It gates nothing and is listed in `signoff/pending`.

The transient testbench `tran` of the same run also prints the currents and the headroom after the
range switch. M1's current is read in Ls. The buffer has no supply node of its own inside the IP,
so its current is printed together with the bias.

| Figure (tran) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| M1 current, high gain (mA) | 2.43 | 2.24 | 2.16 | 2.64 |
| M1 current, low gain (mA) | 2.69 | 2.59 | 2.46 | 2.85 |
| buffer and bias, high gain (mA) | 3.79 | 3.46 | 3.38 | 4.14 |
| supply power, higher range (mW) | 7.79 | 6.55 | 6.32 | 9.23 |
| lowest vcas after the switch (V) | 1.199 | 1.079 | 1.079 | 1.318 |
| lowest x after the switch (V) | 0.444 | 0.314 | 0.280 | 0.569 |

The S-parameters of both ranges at the four corners, from the same run, are drawn below.

![S21 and S11](doc/s_parameters.png)

The supply before the reference (`make powerup`, `tran_vdd_first` at tt) is recorded in
section 4.

## 4. Set-up and commands

The project needs these tools on the machine: `signoff` (the sign-off), ngspice 45 with OSDI, the
IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with venv, and make. The Python packages
(numpy, scipy, scikit-rf, gdstk, matplotlib, pytest) are pinned in `requirements.txt` and installed
into `.venv` by make. Two commands do all set-up on a fresh machine:

| Command | What it does |
|---|---|
| `bash .ci/setup && make typical` | runs every testbench at tt and prints the table of results |
| `bash .ci/run` | installs what is missing and runs `make test`: the unit tests, then `signoff run` on every configuration in `signoff/` |

The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, which CI prints. Other targets
are `make tables` (gm/ID tables), `make sizing` (the gm/ID sweep, outside CI) and `make powerup`
(the supply before the reference, once at tt, outside CI).

The supply before the reference was run once with `make powerup` on 2026-12-23 (`tran_vdd_first`
at tt, schematic): the reference is turned on at 110 to 120 ns after vdd has settled, and the IP
comes up with 15.51 dB of high-gain transducer gain, a 9.84 dB step and 7.78 mW, against 15.60 dB,
9.93 dB and 7.79 mW with the reference first (`tran`). M1 reads 2.36 mA at 380 ns against
2.43 mA, because its gate starts to charge only when the reference turns on.

`.ci/run` prints its own wall time as its last line. On 2026-12-24 it took 557 s on a clean clone of
this commit's circuits on an 8-core machine, with an empty HOME (530 s of it in the spec check of
`signoff run`), against an aim of 30 minutes. Every figure of that run equals the table of
section 3.

## 5. Sizing by gm/ID

The devices are sized by the gm/ID method. `make tables` runs ngspice DC sweeps of one 5 µm ×
0.13 µm sg13_lv_nmos finger (rfmode=1) at tt, ss and ff, at the Vds that M1 sees in the high-gain
range (0.45 V at tt and ff, 0.35 V at ss), and writes gm/ID, ID/W and fT into `doc/gmid_*.csv`
and `doc/gmid.rst` (`lna/gmid.py`). The curves are in `doc/gmid.png`.

![gm/ID curves](doc/gmid.png)

`make sizing` (`lna/sizing.py`) steps the gm/ID of M1 from 6 to 18 S/V in steps of 2 at tt. At each
step W1 = 2.5 mA/(ID/W) in 5 µm fingers, and Lg and Ls follow from the match equations with Cin and
the Q = 8 losses,

    Lg + Ls = (1/Ct + 1/Cin)/ω0²
    gm1·Ls/Ct = 50 Ω − (R_Lg + R_Ls + R_G)

first with Ct from the tables and then twice more with the Ct and gm1/Ct that the simulated Zin
shows, since the tables leave out the Miller share of Cgd. S21, NF (.noise) and IIP3 (two tones, in
both ranges) are then simulated on the whole circuit, without its estimated wire loads and with
M1's gate set through Rb from a source,
and each step is scored by FoM = |S21|·IIP3/((F − 1)·PDC), with |S21| a voltage ratio, the
high-gain IIP3 and PDC in mW and F the noise factor. Moderate inversion is taken as 8 to 16 S/V,
between 0.3 and 0.6 of the 27.7 S/V that the tt sweep reaches deep in weak inversion. The best
such step that meets the rows at tt sets W1, Lg and Ls. The sweep takes about 30 minutes on three
workers, so it stays outside CI. Its table, failed steps included, is `lna/sizing.csv`.

The sweep of `make sizing` on 2026-12-23, with the blocks of this commit at tt on the schematic, is
given below (from `lna/sizing.csv`).

| gm/ID (S/V) | fingers | W1 (µm) | Lg (nH) | Ls (nH) | Re(Zin) (Ω) | S11 (dB) | S21 (dB) | NF (dB) | IIP3 hg (dBm) | IIP3 lg (dBm) | PDC (mW) | FoM | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 6 | 6 | 30 | 9.861 | 0.7754 | 45.3 | -20.84 | 16.66 | 3.118 | -11.28 | -1.838 | 7.54 | 0.06407 | meets rows |
| 8 | 12 | 60 | 8.327 | 0.8945 | 49.78 | -41.69 | 17.68 | 2.643 | -12.08 | -1.523 | 7.54 | 0.0751 | meets rows |
| 10 | 21 | 105 | 7.058 | 0.9696 | 50 | -53.77 | 17.77 | 2.451 | -12.09 | -1.099 | 7.54 | 0.08355 | meets rows |
| 12 | 37 | 185 | 5.564 | 1.144 | 49.95 | -49.19 | 16.99 | 2.42 | -11.26 | -0.2952 | 7.54 | 0.09407 | meets rows |
| 14 | 63 | 315 | 4.176 | 1.405 | 49.84 | -39.88 | 15.58 | 2.601 | -9.846 | 0.4294 | 7.54 | 0.1007 | meets rows (chosen) |
| 16 | 102 | 510 | 3.115 | 1.69 | 49.81 | -37.47 | 13.98 | 2.992 | -8.293 | 0.7703 | 7.54 | 0.09904 | meets rows |
| 18 | 158 | 790 | 2.445 | 1.912 | 49.94 | -44.65 | 12.45 | 3.557 | -6.835 | 1.03 | 7.54 | 0.09089 | meets rows |

The gm/ID of 14 S/V scores best and meets the rows, so it sets the design. Its 63 fingers are
rounded to 60, so that a replica of three fingers at 125 µA sets exactly 2.5 mA. Lg (4.24 nH) and
Ls (1.37 nH) were taken from this step in the sweep made before Rp and M3 took their final values,
and lie within 2.5 % of the table's. They hold S11 below −21 dB at every corner in the whole
circuit. Note that the high-gain IIP3 is set by the buffer, so the score rises where the gain falls, and
that the noise figure is lowest at 10 to 12 S/V.

## 6. Testbenches

Each testbench is a plain ngspice deck in `benches/`, named as the locked limits name it. Every
source has 50 Ω and every edge a finite rise time, the reference has a 1 MΩ shunt and the output a
50 Ω load. The figures are computed by `lna/measure.py` from the data that each deck writes, as its
`post` in `signoff/lna.toml`.

| Testbench | Analysis | Figures |
|---|---|---|
| `sp_hg`, `sp_lg` | .sp from 0.1 to 10 GHz (40 points a decade) and from 2.40 to 2.48 GHz in 10 MHz steps | `s21_min_db`, `s11_max_db`, `s21_2g44_db`, `k_min`, `delta_max` |
| `step` | .sp across the band in both ranges in one run, so that both see one mismatch sample | `step_min_db`, `step_max_db` |
| `noise_hg` | .noise across the band, source and load noiseless, F = 1 + en²/(4kT0·50 Ω), T0 = 290 K | `nf_max_db` |
| `iip3_lg`, `iip3_hg` | two tones at 2.44 and 2.46 GHz, −25 dBm (−35 dBm in high gain) available each, 70 ns, read from 20 to 70 ns | `iip3_dbm` (the worse side) |
| `tran` | reference on from the start, vdd ramped from 20 to 120 ns, a −30 dBm tone, lg switched at 425 ns with a 1 ns edge through 1 kΩ | `hg_gain_db`, `step_db`, `power_mw`, `core_hg_ma`, `buffer_bias_hg_ma`, `vcas_min`, `x_min` |
| `tran_vdd_first` | as `tran`, with the reference turned on after vdd (`make powerup`) | the same |

## 7. Open items

`signoff/pending` lists every row that is not met yet and every part that is not built yet. The
drawn core, the model and its bench, the datasheet, the three planted faults, the crossings of the
specification's ranges and the own rule checks are not built yet.

## 8. References

- J. Chung and A. A. Iliadis, "Novel Approach and Methods for Optimizing Highly Sensitive Low Noise
  Amplifier CMOS IC Design for Congested RF Environments", Electronics 11 (2022) 976: the gm/ID
  sizing steps (Section 2.2) and the figure of merit (equation 3).
- H. Bouali, B. Benhala and H. Bouyghf, "Optimal Design of CMOS 0.18 μm Low Noise Amplifier using
  Multi-Objective Artificial Bee Colony Algorithm": the input-match equations (Section 4.1,
  equations 7 and 8), extended here by Cin and the inductor losses.
