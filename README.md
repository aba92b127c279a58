# lna2g4

lna2g4 is a 2.4 GHz low-noise amplifier with three gain ranges and a power-down, hard IP on IHP
SG13G2 for the receiver of an industrial wireless sensor node. It uses sg13_lv MOS only, from
1.08 to 1.32 V and from −40 to 85 °C. The high-gain range gives at least 12 dB of S21 and sets
the sensitivity. The low-gain range takes about 10 dB of gain away and the third range about
20 dB, while the input match is kept, so the receiver stays out of compression when a nearby
transmitter shares the band. With `en` low the IP draws well under 1 µA, and its core carries
its own supply decoupling, so it holds its gain behind a bond wire on `vdd`. It is delivered as
two drawn blocks, the core and the RF block with its coupling and tank capacitors, with the
inductors lumped beside them, and it is matched with the chip's pad and ESD pair in front of
`rfin`. The datasheet is [`doc/datasheet.md`](doc/datasheet.md).

## 1. Design

The input device M1 is a common-source stage with inductive source degeneration (Ls) and a gate
inductor (Lg) that match it to 50 Ω through the DC block Cin. Its cascode feeds a parallel LC
load (Ld, Ct, Rp). The cascode on x has 61 fingers of M1's unit in five groups, and 32 of them
conduct in every range, so M1's drain voltage, bias and match stay where they are. A fixed group
M2 (3 fingers, gate on vcas) always feeds the load. A pair of 22 feeds the load in high gain
(M2s, gate vsh) or the dump node vdump otherwise (M3, gate vst), and a pair of 7 feeds the load
except in the third range (M2a, gate vah) or vdump in it (M3a, gate vat). The steps are
20·log(32/10) = 10.1 dB and 20·log(10/3) = 10.5 dB of width. A source follower (M4, with the
sink M5) drives the 50 Ω load through Cout. A current-mirror bias, fed by a 50 µA reference,
sets the currents of M1 and M5 through separate replicas.

```
 rfin -Cin- Lg -+- g --|M1|-- x -+-|M2|---- out -+- Ld || Ct || Rp --- vdd
                |  Cex |        |  (vcas)       +--|M4|-- so -Cout-- rfout
                |     src       +-|M2s|,|M2a|-- out        |
           Rb --+      Ls       |  (vsh, vah)             M5 (nb)
            |          vss      +-|M3|,|M3a|--- vdump      |
                                   (vst, vat)             Ms5 (en)
    bias:    iref -> M6 -> M7 -> Ms7 (en) -> PMOS diode -> copies -> M1 and M5 replicas
             pull-up on pb, pull-downs on rd, nb and vcas (enb), Rc switched from vdd
    steer:   lg, lg2, enb -> NOR gates on vsth -> vsh, vst (20 ns filters)
             lg2 -> 87 ns RC -> NOR gates on vsth -> vah, vat (20 ns filters)
    supply:  vdd -> 30 ohm, 10 pF -> 30 ohm, 10 pF -> vdump;  bank of 40 pF, and 10 pF behind 5 ohm
```

The IP `lna_top` joins two drawn blocks and the lumped inductors, as drawn below. The RF block
`lna_rf` holds Cin, Cout, Ct and Rp, and the core `lna_core` everything else. Each cap_cmim's
bottom plate, which carries about 30 fF to the substrate in a 5 pF capacitor, sits on the node
that tolerates it: Cin's on `rfin`, Cout's on `rfout` and Ct's on `vdd`. The chip's pad and its
2 kV ESD pair are not part of the IP, but every testbench places them at `rfin`, so the match
and every figure assume them (section 6).

```
  50 ohm source    chip pad (85 fF)              lna_top
  ---------------+------------------+    +------------------------------------------------+
                 |  diodevdd_2kv    |    |          lna_rf           Lg       lna_core    |
                 |  diodevss_2kv    +----+ rfin --- Cin ---- gi ---(5.2 nH)--- g          |
                 |  80 um TopMetal2 |    | rfout -- Cout --- so ------------- so          |
                 +------------------+    | vdd ---- Ct, Rp - out ------------ out         |
                                         |   Ld (4 nH) from out to vdd                    |
                                         |   Ls (1.37 nH) from src to vss                 |
                                         +------------------------------------------------+
```

The modes are set by three static pins, as listed below. In power-down every cascode gate is
held at 0 V, so M1 and M5 are each stacked under an off device, the PMOS copies are off, and the
resistor that feeds vcas is switched off at its top, so no DC current flows. A pull-down on the
replica's node holds M1's gate at 0 V through Rb, so the gate is at a defined level however the
IP entered power-down. The system turns the reference off together with `en`, because the
reference diode would otherwise go on sinking its 50 µA.

| `en` | `lg` | `lg2` | Mode | Fingers to `out` | Gain from high gain |
|---|---|---|---|---|---|
| 0 | any | any | power-down | none | off |
| 1 | 0 | 0 | high gain | 32 | 0 dB |
| 1 | 1 | 0 | low gain | 10 | −10.1 dB of width |
| 1 | any | 1 | third range | 3 | −20.6 dB of width |

Between high gain and the third range both switched pairs turn over. The pair of 7 is driven
about 60 to 80 ns after the pair of 22, through an RC ahead of its gates, so ten fingers always
conduct and x stays above 0.2 V. M3 and M3a dump into their own node vdump, fed from vdd through
two RC sections, so the dumped RF current does not return through the tank. A bank of cap_cmim
on vdd, where the tank's supply and M4's drains meet, holds the gain behind a supply line of
1 nH and 0.2 Ω, and 10 pF of it sits behind 5 Ω to damp its resonance with the line.

vcas, vsh, vst, vah and vat have the same 20 ns filter and the same capacitance a finger, so
supply ripple moves the cascode gates together. The circuits are SPICE subcircuits, one block a
file, in `ip/`, with the reason for each size beside the device. The inductors are lumped models
with a Q of 8 at 2.44 GHz and 27 °C (`ind_q8.sp`), because the kit has no inductor model, and they
stay outside the drawn blocks. A spiral's metal loss rises with temperature, so their series loss
has a coefficient of 3.0·10⁻³/K, below aluminium's 3.9·10⁻³/K because part of the loss at 2.44 GHz
is skin and substrate loss, and Q is about 10 at −40 °C and 6.8 at 85 °C. The tank's Rp is an
rsil, whose +3100 ppm/K follows that loss, so the tank's loss and the gain hold flatter over
temperature. Every other resistor is the kit's rppd, and every capacitor a cap_cmim.

| File | Contents |
|---|---|
| `ip/cs_cascode.sp` | M1 as 60 single-finger rfmode=1 instances (no m=), M2 (3 fingers), Cex |
| `ip/lc_load.sp` | Ld (4 nH), the tank's inductor |
| `ip/lna_rf.sp` | the drawn RF block: Cin and Cout (5 pF each), Ct and Rp of the tank (two rsil legs, 0.49 kΩ at 27 °C) |
| `ip/steer.sp` | M2s and M3 (22 fingers each), M2a and M3a (7 each), the range logic on `vsth` gated by `enb`, the delay of the pair of 7, the four gate filters |
| `ip/sf_buffer.sp` | M4 (50 fingers), M5 (35 fingers of the bias diode's unit, 5 µm by 1 µm), its source switch Ms5 (350 µm) |
| `ip/bias.sp` | enable inverter, reference diode, M7's switch, PMOS copies, M1 and M5 replicas, Rb, the vcas filter, the power-down pull-ups and pull-downs |
| `ip/supply.sp` | the two RC sections of vdump and the supply bank with its damped part |
| `ip/ind_q8.sp` | lumped inductor with its 2.44 GHz series loss and that loss's temperature coefficient |
| `ip/lna_core.sp` | the drawn core: input stage, steering, buffer, bias and supply |
| `ip/lna_top.sp` | the IP: the core, the RF block, Lg, Ls, Ld and the wire loads of the lines between them |
| `benches/rfin_pad.sp` | the chip's pad in front of `rfin` for the testbenches: the kit's ESD pair and the pad's 30.7 fF, not part of the IP |

## 2. Ports

The ports of `lna_top` are listed below.

| Port | Direction | Description |
|---|---|---|
| `rfin` | input | 50 Ω RF input from the chip's pad (85 fF with its ESD pair), DC-blocked inside the IP |
| `rfout` | output | drives the 50 Ω input of the next stage, DC-blocked inside the IP |
| `lg` | input | static range select at CMOS levels, 0 for high gain and vdd for low gain |
| `lg2` | input | static, vdd selects the third range whatever `lg` is |
| `en` | input | static, vdd enables the IP and 0 V powers it down; the reference must be turned off with it |
| `iref` | input | 50 µA reference current, sunk by a diode-connected NMOS |
| `vdd` | supply | 1.08 to 1.32 V |
| `vss` | supply | ground and substrate, joined to the chip's ground with no series inductance; a bond wire in `vss` fails (datasheet section 5.4) |

The two drawn blocks have the ports below, each labelled on metal in its block's top cell and
given as a PIN on that metal in the block's LEF abstract (section 8). Every pin touches its
block's outline. `lna_rf` has its pad-side ports on its bottom edge and its core-side ports on
its top edge. The RF ports of `lna_core` leave by its left edge, the nearest to each, between its
supply pins, and its static pins leave by its right edge.

| Block | Port | Edge | Metal | Joined in `lna_top` to |
|---|---|---|---|---|
| `lna_rf` | `rfin`, `rfout` | bottom | Metal5 (the bottom plates of Cin and Cout) | the IP's ports |
| `lna_rf` | `gi` | top | TopMetal2 | Lg |
| `lna_rf` | `so`, `out` | top | TopMetal2 | the core's `so` and `out` (Ld at `out`) |
| `lna_rf` | `vdd`, `vss` | right | TopMetal2 | the supplies |
| `lna_core` | `g`, `src`, `out`, `so` | left | TopMetal2 | Lg, Ls, `lna_rf` and Ld |
| `lna_core` | `vdd`, `vss` | left | TopMetal2 | the supplies |
| `lna_core` | `lg`, `lg2`, `en`, `iref` | right | Metal3 | the IP's ports |

## 3. Results

The tables below give the worst figure of each row at each corner, first the rows of the
specification and then the project's own rows of the modes, the third range and the supply. Every
figure comes from both drawn blocks extracted with their wiring capacitance, `lna_core` drawn by
`layout/core.py` and `lna_rf` by `layout/rf.py`, inside the schematic's inductors and line loads,
with the chip's pad of `benches/rfin_pad.sp` at `rfin`. They come from `signoff run
signoff/lna.toml` as `.ci/run` ran it on a clean clone of commit 6d36369 on 2026-12-25, and were
typed from that run's `spec/values.csv` by `lna/results.py`. The corners are tt (1.20 V, 27 °C),
ss_hot (1.08 V, 85 °C), ss_cold (1.08 V, −40 °C) and ff_cold (1.32 V, −40 °C), with the passives
at their matching corners, and the mismatch rows hold 30 fixed-seed samples at tt. The figure in
brackets is the move from the run of commit d8ae73b, in which the inductors already had their
temperature coefficient, so it is the move of the 1 µm sink, the rsil Rp and the pins at the
outline together. Every binding row and every own row is met at every corner, and the run ended
SIGNOFF PASS with all five planted faults caught on their rows. The stretch row on the high-gain
IIP3, which gates nothing, is met at tt, ss_hot and ff_cold and missed at ss_cold (section 9).
The datasheet gives the same figures as minimum, typical and maximum, with the model's figures
beside the transistors'.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|---|
| hg_s21 | >= 12 | dB | 15.19 (-0.21) | 14.37 (+0.37) | 16.22 (-1.18) | 15.11 (-1.26) | extracted |
| step_min | >= 8 | dB | 10.16 (-0.05) | 9.94 (-0.03) | 10.03 (-0.05) | 10.28 (-0.15) | extracted |
| step_max | <= 12 | dB | 10.28 (-0.05) | 10.10 (-0.02) | 10.15 (-0.08) | 10.32 (-0.13) | extracted |
| step_min_mismatch | >= 8 | dB | 10.00 (worst of 30) |  |  |  | extracted |
| step_max_mismatch | <= 12 | dB | 10.39 (worst of 30) |  |  |  | extracted |
| hg_nf | <= 5 | dB | 2.57 (+0.02) | 3.36 (-0.03) | 1.94 (+0.06) | 1.80 (+0.08) | extracted |
| lg_iip3 | >= -8 | dBm | 2.72 (+1.06) | 1.90 (-0.18) | -0.96 (+2.14) | 3.29 (+2.50) | extracted |
| hg_s11 | <= -7 | dB | -19.07 (-0.21) | -24.16 (-0.76) | -26.82 (+0.67) | -15.48 (-0.03) | extracted |
| lg_s11 | <= -7 | dB | -15.83 (-0.14) | -19.08 (-0.22) | -20.87 (-0.17) | -13.52 (-0.10) | extracted |
| hg_k | >= 1 |  | 21.68 (+0.60) | 26.20 (-2.95) | 23.63 (+4.39) | 20.91 (+5.67) | extracted |
| hg_delta | <= 1 |  | 0.97 (-0.00) | 0.96 (-0.00) | 0.97 (-0.00) | 0.97 (-0.00) | extracted |
| lg_k | >= 1 |  | 123.33 (-1.53) | 142.50 (-19.02) | 124.63 (+15.91) | 118.06 (+25.77) | extracted |
| lg_delta | <= 1 |  | 0.97 (-0.00) | 0.96 (-0.00) | 0.97 (-0.00) | 0.97 (-0.00) | extracted |
| power | <= 12 | mW | 7.44 (-0.09) |  |  |  | extracted |
| function_tt | >= 12 | dB | 15.35 (-0.25) |  |  |  | extracted |
| function | >= 12 | dB | 15.35 (-0.25) | 14.30 (+0.38) | 16.12 (-1.13) | 15.42 (-1.46) | extracted |
| function_step_tt | >= 8 and <= 12 | dB | 10.13 (-0.04) |  |  |  | extracted |
| function_step | >= 8 and <= 12 | dB | 10.13 (-0.04) | 9.86 (-0.04) | 9.91 (+0.00) | 10.24 (-0.12) | extracted |
| model_agreement | <= 1 | dB | 0.17 (-0.00) | 0.20 (+0.03) | 0.15 (-0.04) | 0.15 (-0.04) | extracted |
| hg_nf_stretch (stretch) | <= 3.5 | dB | 2.57 (+0.02) |  |  |  | extracted |
| hg_iip3_stretch (stretch) | >= -10 | dBm | -8.69 (+0.87) | -8.82 (-0.16) | -11.01 (+2.17) | -8.05 (+2.19) | extracted |

Run: `signoff run signoff/lna.toml (.ci/run, clean clone of 6d36369)`; values typed by `lna/results.py` from its `spec/values.csv`.
In brackets: the move from the run of commit d8ae73b, with the inductors over temperature and before the sink, Rp and pins (signoff run --only spec).

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|---|
| wake_time | <= 1000 | ns | 225.41 (+0.00) | 266.39 (+0.00) | 276.64 (+0.00) | 184.43 (+0.00) | extracted |
| mode_x_min | >= 0.2 | V | 0.44 (-0.00) | 0.32 (-0.00) | 0.27 (-0.00) | 0.55 (-0.00) | extracted |
| vlg_model_agreement | <= 1 | dB | 0.22 | 0.22 | 0.23 | 0.16 | extracted |
| vlg_iip3 | >= -8 | dBm | 4.91 (-0.16) | 6.47 (+0.10) | 8.62 (-1.93) | 5.19 (-0.41) | extracted |
| vlg_step_min_mismatch | >= 8 | dB | 9.21 (worst of 30) |  |  |  | extracted |
| vlg_step_max_mismatch | <= 12 | dB | 9.81 (worst of 30) |  |  |  | extracted |
| pd_current | <= 1 | uA | 0.04 (+0.00) | 0.05 (+0.00) | 0.03 (+0.00) | 0.03 (+0.00) | extracted |
| pd_gate | <= 0.05 | V | 0.00 (+0.00) | 0.00 (+0.00) | 0.00 (+0.00) | 0.00 (-0.00) | extracted |
| iref_max | <= 1.32 | V | 0.59 (+0.00) | 0.66 (+0.00) | 0.60 (+0.00) | 0.52 (+0.00) | extracted |
| supply_s21_shift | <= 0.3 | dB | 0.09 (+0.01) | 0.03 (+0.00) | 0.03 (-0.04) | 0.15 (+0.01) | extracted |
| supply_step_shift | <= 0.3 | dB | 0.02 (-0.00) | 0.01 (+0.00) | 0.01 (-0.00) | 0.02 (-0.01) | extracted |
| supply_k | >= 1 |  | 18.55 (-1.80) | 21.43 (-1.77) | 21.11 (-0.69) | 17.17 (-0.10) | extracted |
| supply_delta | <= 1 |  | 0.97 (-0.00) | 0.96 (-0.00) | 0.97 (-0.00) | 0.97 (-0.00) | extracted |
| supply_dump_headroom | >= 0.35 | V | 0.48 (+0.00) | 0.49 (+0.00) | 0.54 (+0.00) | 0.48 (+0.00) | extracted |
| vlg_step_min | >= 8 | dB | 9.50 (+0.01) | 9.54 (-0.04) | 9.67 (+0.07) | 9.61 (+0.07) | extracted |
| vlg_step_max | <= 12 | dB | 9.58 (-0.00) | 9.56 (-0.04) | 9.68 (+0.06) | 9.70 (+0.02) | extracted |
| vlg_s11 | <= -7 | dB | -15.51 (-0.11) | -18.60 (-0.16) | -20.30 (-0.18) | -13.31 (-0.09) | extracted |
| vlg_k | >= 1 |  | 455.55 (-13.01) | 533.04 (-84.15) | 459.03 (+53.67) | 444.76 (+88.85) | extracted |
| vlg_delta | <= 1 |  | 0.97 (-0.00) | 0.96 (-0.00) | 0.97 (-0.00) | 0.97 (-0.00) | extracted |

Run: `signoff run signoff/lna.toml (.ci/run, clean clone of 6d36369)`; values typed by `lna/results.py` from its `spec/values.csv`.
In brackets: the move from the run of commit d8ae73b, with the inductors over temperature and before the sink, Rp and pins (signoff run --only spec).

`vlg_model_agreement` has no bracket, because the model bench of the third range stopped at
ff_cold on commit d8ae73b (`doc/failures.rst`). The gain falls 1.2 to 1.3 dB at the cold corners
and rises 0.4 dB at ss_hot, which is the rsil Rp's flatter tank less the gain spent on the IIP3.
The sink at L = 1 µm lifts both IIP3 rows at tt and at the cold corners, the low-gain one by 1.1
to 2.5 dB, and it lowers the supply power at tt from 7.53 to 7.44 mW. S21 keeps at least 1 dB
over its limit everywhere it is judged: its lowest figures are 14.37 dB for `hg_s21` (ss_hot),
13.38 dB for `rf_hg_s21` (ss_hot) and 13.10 dB for `hg_s21` at the crossing ss_hot_fastrc
(`doc/crossings.rst`). The off current is 29 to 53 nA at the four corners, and M1's gate sits
within 4 µV of vss at the end of every power-down reading (`pd_gate`).

The same circuits were run on their schematics as well (`signoff sim --schematic` of every bench
but the model benches, which run on the extracted core only, on commit ff69504, mismatch left out).
The main rows are given below, extracted, with the move from the schematic in brackets. The wiring
capacitance of the extracted blocks tunes the tank, on which Ct and Rp were set, so extraction
raises S21 by 0.4 to 0.9 dB and lowers the noise figure, and it costs 0.4 to 0.9 dB of high-gain
IIP3 as the gain rises. S11 moves by several dB either way, because the match sits where a few
ohms move it far.

| Row | Unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| hg_s21 | dB | 15.19 (+0.55) | 14.37 (+0.90) | 16.22 (+0.90) | 15.11 (+0.39) |
| step_min | dB | 10.16 (+0.14) | 9.94 (+0.25) | 10.03 (+0.22) | 10.28 (+0.01) |
| hg_nf | dB | 2.57 (−0.23) | 3.36 (−0.29) | 1.94 (−0.23) | 1.80 (−0.17) |
| hg_s11 | dB | −19.07 (+3.92) | −24.16 (−3.36) | −26.82 (−7.72) | −15.48 (+9.27) |
| lg_s11 | dB | −15.83 (+8.52) | −19.08 (+7.76) | −20.87 (+2.11) | −13.52 (+6.25) |
| lg_iip3 | dBm | 2.72 (−0.63) | 1.90 (−0.64) | −0.96 (−0.61) | 3.29 (−0.67) |
| hg_iip3_stretch | dBm | −8.69 (−0.66) | −8.82 (−0.88) | −11.01 (−0.76) | −8.05 (−0.38) |
| vlg_iip3 | dBm | 4.91 (−0.55) | 6.47 (−0.69) | 8.62 (−1.46) | 5.19 (−0.35) |
| power | mW | 7.44 (+0.00) | | | |
| pd_current | µA | 0.04 (−0.00) | 0.05 (−0.00) | 0.03 (−0.00) | 0.03 (−0.00) |

The inductors' series loss follows temperature at 3.0·10⁻³/K, so Q is 8 at 27 °C, about 10 at
−40 °C and 6.8 at 85 °C. Every row was first rerun with that change alone, and its move from the
same run with Q fixed at 8 is given below. The hot corner loses about 1 dB of S21 and gains as
much of IIP3, and the cold corners the reverse, while tt does not move.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|---|
| hg_s21 | >= 12 | dB | 15.40 (+0.00) | 14.00 (-0.97) | 17.40 (+1.23) | 16.38 (+0.87) | extracted |
| step_min | >= 8 | dB | 10.21 (+0.00) | 9.97 (-0.02) | 10.08 (+0.03) | 10.43 (+0.07) | extracted |
| step_max | <= 12 | dB | 10.33 (+0.00) | 10.12 (-0.04) | 10.23 (+0.05) | 10.46 (+0.06) | extracted |
| step_min_mismatch | >= 8 | dB | 10.09 (worst of 30) |  |  |  | extracted |
| step_max_mismatch | <= 12 | dB | 10.45 (worst of 30) |  |  |  | extracted |
| hg_nf | <= 5 | dB | 2.55 (+0.00) | 3.39 (+0.27) | 1.88 (-0.24) | 1.72 (-0.22) | extracted |
| lg_iip3 | >= -8 | dBm | 1.66 (+0.00) | 2.08 (+1.05) | -3.10 (-1.23) | 0.79 (-0.90) | extracted |
| hg_s11 | <= -7 | dB | -18.85 (+0.00) | -23.39 (+1.60) | -27.49 (-3.07) | -15.45 (-0.48) | extracted |
| lg_s11 | <= -7 | dB | -15.70 (+0.00) | -18.86 (+0.66) | -20.70 (-1.09) | -13.42 (-0.35) | extracted |
| hg_k | >= 1 |  | 21.08 (+0.00) | 29.15 (+4.61) | 19.25 (-4.92) | 15.24 (-3.15) | extracted |
| hg_delta | <= 1 |  | 0.97 (+0.00) | 0.96 (-0.00) | 0.97 (+0.00) | 0.97 (+0.00) | extracted |
| lg_k | >= 1 |  | 124.86 (+0.00) | 161.52 (+21.45) | 108.72 (-22.24) | 92.29 (-16.63) | extracted |
| lg_delta | <= 1 |  | 0.97 (+0.00) | 0.96 (-0.00) | 0.97 (+0.00) | 0.97 (+0.00) | extracted |
| power | <= 12 | mW | 7.53 (+0.00) |  |  |  | extracted |
| function_tt | >= 12 | dB | 15.60 (+0.00) |  |  |  | extracted |
| function | >= 12 | dB | 15.60 (+0.00) | 13.92 (-0.97) | 17.26 (+1.21) | 16.88 (+0.95) | extracted |
| function_step_tt | >= 8 and <= 12 | dB | 10.16 (+0.00) |  |  |  | extracted |
| function_step | >= 8 and <= 12 | dB | 10.16 (+0.00) | 9.89 (-0.01) | 9.91 (-0.01) | 10.36 (+0.06) | extracted |
| model_agreement | <= 1 | dB | 0.18 (+0.00) | 0.17 (-0.03) | 0.19 (+0.04) | 0.18 (+0.01) | extracted |
| hg_nf_stretch (stretch) | <= 3.5 | dB | 2.55 (+0.00) |  |  |  | extracted |
| hg_iip3_stretch (stretch) | >= -10 | dBm | -9.56 (+0.00) | -8.66 (+1.01) | -13.18 (-1.35) | -10.24 (-0.97) | extracted |

Run: `signoff run signoff/lna.toml --only spec on commit d8ae73b`; values typed by `lna/results.py` from its `spec/values.csv`.
In brackets: the move from the same run on commit 66bc688, with Q fixed at 8.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|---|
| wake_time | <= 1000 | ns | 225.41 (+0.00) | 266.39 (+0.00) | 276.64 (+0.00) | 184.43 (+0.00) | extracted |
| mode_x_min | >= 0.2 | V | 0.44 (+0.00) | 0.32 (+0.00) | 0.27 (-0.00) | 0.55 (-0.00) | extracted |
| vlg_model_agreement | <= 1 | dB | not run | not run | not run | not run | |
| vlg_iip3 | >= -8 | dBm | 5.07 (+0.00) | 6.37 (+0.20) | 10.56 (-0.38) | 5.59 (-0.40) | extracted |
| vlg_step_min_mismatch | >= 8 | dB | 9.34 (worst of 30) |  |  |  | extracted |
| vlg_step_max_mismatch | <= 12 | dB | 9.98 (worst of 30) |  |  |  | extracted |
| pd_current | <= 1 | uA | 0.04 (+0.00) | 0.05 (-0.00) | 0.03 (-0.00) | 0.03 (-0.00) | extracted |
| pd_gate | <= 0.05 | V | 0.00 | 0.00 | 0.00 | 0.00 | extracted |
| iref_max | <= 1.32 | V | 0.59 (+0.00) | 0.66 (-0.00) | 0.60 (-0.00) | 0.52 (-0.00) | extracted |
| supply_s21_shift | <= 0.3 | dB | 0.08 (+0.00) | 0.03 (-0.01) | 0.07 (+0.02) | 0.14 (+0.01) | extracted |
| supply_step_shift | <= 0.3 | dB | 0.02 (+0.00) | 0.01 (-0.00) | 0.02 (+0.00) | 0.02 (+0.00) | extracted |
| supply_k | >= 1 |  | 20.35 (+0.00) | 23.21 (+0.16) | 21.79 (-1.65) | 17.27 (-1.66) | extracted |
| supply_delta | <= 1 |  | 0.97 (+0.00) | 0.96 (-0.00) | 0.97 (+0.00) | 0.97 (+0.00) | extracted |
| supply_dump_headroom | >= 0.35 | V | 0.48 (+0.00) | 0.49 (+0.00) | 0.54 (-0.00) | 0.48 (-0.00) | extracted |
| vlg_step_min | >= 8 | dB | 9.49 (+0.00) | 9.58 (+0.05) | 9.60 (-0.06) | 9.54 (-0.04) | extracted |
| vlg_step_max | <= 12 | dB | 9.59 (+0.00) | 9.60 (+0.05) | 9.62 (-0.06) | 9.68 (-0.01) | extracted |
| vlg_s11 | <= -7 | dB | -15.39 (+0.00) | -18.44 (+0.60) | -20.12 (-1.00) | -13.22 (-0.35) | extracted |
| vlg_k | >= 1 |  | 468.56 (+0.00) | 617.19 (+80.57) | 405.36 (-83.68) | 355.91 (-65.58) | extracted |
| vlg_delta | <= 1 |  | 0.97 (+0.00) | 0.96 (-0.00) | 0.97 (+0.00) | 0.97 (+0.00) | extracted |

Run: `signoff run signoff/lna.toml --only spec on commit d8ae73b`; values typed by `lna/results.py` from its `spec/values.csv`.
In brackets: the move from the same run on commit 66bc688, with Q fixed at 8.

The third range's model bench gave no figure at ff_cold in that run, because the Q of 10 swung M1's
gate beyond the core's DC sweep. The sweep now covers 1.2 V either way.

The figure of merit of the specification, FoM = |S21|·IIP3/((F − 1)·PDC) with S21 as a voltage
ratio at 2.44 GHz, IIP3 in mW and PDC in mW, is given below at tt for the high-gain range, before
and after this work. The inputs are `s21_2g44_db` of `sp_hg`, `iip3_hg`, `noise_hg` and
`power_mw` of `tran`, before from `signoff run --only spec` on commit 66bc688 and after from the
CI run above.

| Run | S21 at 2.44 GHz | IIP3 | F − 1 | PDC | FoM |
|---|---|---|---|---|---|
| 66bc688 | 15.67 dB (6.07) | −9.56 dBm (0.111 mW) | 0.798 (2.55 dB) | 7.53 mW | 0.112 |
| 6d36369 | 15.42 dB (5.90) | −8.69 dBm (0.135 mW) | 0.807 (2.57 dB) | 7.44 mW | 0.133 |

`signoff run signoff/core.toml` of the same CI run holds the core alone: DRC finds no violation,
LVS matches, signoff's `lef` check passes on its abstract, and `core_hg_s21` reads 15.23, 14.46,
16.31 and 15.14 dB at tt, ss_hot, ss_cold and ff_cold. `signoff run signoff/rf.toml` holds the RF
block alone in the same way, with the core on its schematic, and its locked row `rf_hg_s21` reads
the figures below. Both verdicts are SIGNOFF PASS, and the planted slip of each (section 7) is
caught by its LVS.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|---|
| rf_hg_s21 | >= 12 | dB | 14.62 | 13.38 | 15.24 | 14.71 | `lna_rf` extracted, the core on its schematic |

Run: `signoff run signoff/rf.toml` (.ci/run, clean clone of 6d36369), from its `spec/values.csv`.

The transient testbench `tran` of the same run also prints the currents and the headroom after
the range switch. M1's current is read in Ls. The buffer has no supply node of its own inside the
IP, so its current is printed together with the bias.

| Figure (tran, both blocks extracted) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| M1 current, high gain (mA) | 2.49 | 2.24 | 2.24 | 2.79 |
| M1 current, low gain (mA) | 2.49 | 2.25 | 2.26 | 2.79 |
| shift of M1's current, `core_shift_pct` (%) | +0.01 | +0.47 | +0.70 | −0.09 |
| x, high gain (V) | 0.590 | 0.465 | 0.411 | 0.709 |
| x, low gain (V) | 0.586 | 0.461 | 0.408 | 0.706 |
| buffer and bias, high gain (mA) | 3.70 | 3.42 | 3.40 | 4.00 |
| supply power, higher range (mW) | 7.44 | 6.14 | 6.11 | 8.97 |
| lowest vcas after the switch (V) | 1.199 | 1.079 | 1.079 | 1.319 |
| lowest x after the switch (V) | 0.444 | 0.326 | 0.281 | 0.556 |

The modes' benches of the same run print the figures below. The off current is the larger of the
readings after the ramp and after `en` falls, each averaged over 4.12 to 5.12 µs after the
power-down starts. The settling times are read in the load inductor, to within 1 % of the
high-gain current. S21 is the lowest across the band.

| Figure (both blocks extracted) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| off current after the ramp (nA, `powerdown`) | 40.6 | 52.6 | 28.4 | 31.1 |
| off current after `en` falls (nA, `powerdown`) | 40.6 | 49.5 | 28.8 | 32.5 |
| M1's gate at the end of the readings, larger magnitude (µV, `powerdown`) | 3.4 | 3.9 | 0.9 | 2.9 |
| on current of vdd and iref (mA, `powerdown`) | 6.23 | 5.71 | 5.69 | 6.83 |
| wake time to within 0.5 dB (ns, `wake`) | 225 | 266 | 277 | 184 |
| settling, high gain to the third range (ns, `wake`) | 182 | 216 | 223 | 152 |
| settling, third range to high gain (ns, `wake`) | 155 | 196 | 194 | 120 |
| S21, high gain, on an ideal supply and behind the line (dB, `supply`) | 15.19, 15.14 | 14.37, 14.39 | 16.22, 16.25 | 15.11, 14.99 |
| S21, low gain, on an ideal supply and behind the line (dB, `supply`) | 4.91, 4.84 | 4.42, 4.39 | 6.19, 6.18 | 4.79, 4.65 |
| S21, third range, on an ideal supply and behind the line (dB, `supply`) | −4.67, −4.76 | −5.14, −5.17 | −3.49, −3.51 | −4.91, −5.06 |

The S-parameters of the three ranges at the four corners, from the same run, are drawn below.

![S21 and S11](doc/s_parameters.png)

Two records outside CI were made on earlier circuits and not rerun. On commit 66bc688, with Q fixed
at 8, a sweep of Lg (5.2, 5.6 and 6.0 nH) showed that a larger Lg brings S11 below −14 dB in every
range but adds 0.06 to 0.1 dB of noise figure for every 0.4 nH, so Lg stays at 5.2 nH; S11 now
keeps 6.3 dB of margin (−13.31 dB, third range, ff_cold). The input at which M1's peak gate
voltage reaches 1.32 V, which is not a rating for the IP because M2, M2s, M2a, M3 and M4 exceed
1.32 V between their terminals at far lower inputs (datasheet section 7.6), was +1.6 dBm in high
gain, +2.9 dBm in low gain and +2.5 dBm in the third range, each set at ff_cold (`make highest` on
commit 66bc688, `doc/highest.rst`). Rerun on the circuits of this section (commit 1b92c1b), where
the Q of 10 at −40 °C swings the gate more, it is +1.2 dBm in high gain and +2.8 dBm in low gain,
again set at ff_cold, and in the third range +3.4 dBm at ss_hot, while the run at ff_cold stopped
at +3 dBm with M1's gate at 1.28 V at +2 dBm, so that range's figure lies between +2 and +3 dBm
(`doc/failures.rst`). The supply before the reference (`make powerup`) is recorded in section 4,
and the crossings of the ranges are in `doc/crossings.rst`.

## 4. Set-up and commands

The project needs these tools on the machine: `signoff` (the sign-off), ngspice 45 with OSDI, the
IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, a Python with KLayout's module (`$PYTHON_EXE`, for the
kit's PCells and the layout picture), Python 3 with venv, and make. The Python packages (numpy,
scipy, scikit-rf, gdstk, matplotlib, pytest) are pinned in `requirements.txt` and installed into
`.venv` by make. Two commands do all set-up on a fresh machine:

| Command | What it does |
|---|---|
| `bash .ci/setup && make typical` | draws the core and runs every testbench at tt on it |
| `bash .ci/run` | installs what is missing and runs `make test`: the unit tests, the drawn core and its own rule figures (`make rules`), then `signoff run` on every configuration in `signoff/` |

The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, which CI prints. Other targets
are `make gds` (both drawn blocks and their LEF abstracts), `make tables` (gm/ID tables), `make
sizing` (the gm/ID sweep, outside CI), `make crossings` (the crossings of the ranges, outside CI),
`make highest` (the input of each range at which M1's gate peaks at 1.32 V, at ss_hot and
ff_cold, outside CI), `make layout-png` (the pictures of both blocks), `make powerup` (the supply
before the reference, once at tt, outside CI), `make linearity` (compression and blocker
transients at tt, outside CI), `make ripple` (the low-gain gain under supply ripple at tt, outside
CI), `make route-trial` (a chip router on both abstracts, outside CI) and `make datasheet` (the curves
and tables of the datasheet from the last `signoff run signoff/lna.toml`).

The supply before the reference was run once with `make powerup` on 2026-12-24 on the circuits of
commit 2247af7 (`tran_vdd_first` at tt, both blocks extracted, the pad at `rfin`): the reference
is turned on at 110 to 120 ns after vdd has settled, and the IP comes up with 15.59 dB of
high-gain transducer gain, a 10.16 dB step and 7.53 mW, against 15.60 dB, 10.16 dB and 7.53 mW
with the reference first (`tran` of section 3). M1 reads 2.484 mA at 480 ns against 2.490 mA,
because its gate starts to charge only when the reference turns on.

`.ci/run` prints its own wall time as its last line. The results of section 3 come from its run on
a clean clone of commit 6d36369 on 2026-12-25, which took 1001 s with one ngspice run of `make
highest` beside it for its first 7 minutes. The run before it, on commit 53a7b40 (the same
circuits, with the model's DC sweep at 1.2 V), took 842 s on an 8-core machine on which no other
job ran but two renderings of the layout pictures of a few seconds each, and gave the same
transistor figures to the last digit. Both had both blocks drawn and extracted, the pad in every
testbench, an empty HOME and `../shared` beside the clone. The parts are tabled below against the
CI budget of 1200 s. The first row is read from the file times of the clone (the venv, the GDS and
the sign-off logs), and the others from the times that `signoff run` prints. The three
configurations start side by side, so `signoff/core.toml` and `signoff/rf.toml` add no time of
their own.

| Part | 53a7b40, idle (s) | 6d36369, loaded (s) | 3d506d3, idle (s) | Budget (s) |
|---|---|---|---|---|
| set-up, unit tests, `make gds`, `make rules` | 37 | 75 | 76 | 90 |
| spec of `signoff/lna.toml` | 510 | 640 | 597 | 700 |
| faults of `signoff/lna.toml` | 295 | 280 | 357 | 300 |
| `signoff/core.toml` and `signoff/rf.toml`, beside `lna.toml` | 28 and 24 | 30 and 28 | 24 and 22 | 100 |
| the whole of `.ci/run` | 842 | 1001 | 1030 | 1200 |

A third run, on commit 3d506d3 (documents and the wording of `signoff/pending` changed since
6d36369), took 1030 s on the same machine with nothing else started during it, and gave the same
`values.csv` to the last digit. Its faults took 357 s, over their part's budget of 300 s, while
the whole run kept 170 s of the 1200 s.

An earlier clean-clone run of commit 885ab4d, the same circuits with the model's DC sweep at
0.8 V, took about the same time (spec 587 s, faults 294 s) and failed on `vlg_model_agreement`
at ff_cold (`doc/failures.rst`). The clean-clone runs of commit 66bc688 took 845 to 936 s (spec
603 to 650 s, faults 206 to 242 s), so the times of one run can differ by about 10 % on these
shared machines.

The faults are bound by the Ls fault, whose copy reruns the model bench at four corners with
its block runs three at a time beside the other faults' runs. It took 292 s in the idle run above,
against 203 s on commit 66bc688, and its corners took 75 to 151 s each against 92 to 109 s for
the same bench in the spec, where fewer runs compete for the cores. None of its runs needed gmin
stepping. The faults therefore sit at their budget of 300 s, 5 s under it in one idle run and
57 s over it in another (353 s for the Ls fault), while the whole of CI stays within 1200 s in all
three runs.
The spec is bound by `wake`, whose runs started first among the own rows and took 384 to 415 s
on commit 66bc688.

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
and lie within 2.5 % of the table's. Ls is kept, and Lg was retuned to 5.2 nH on the extracted
core (section 3). The table was made with the first cut's cascode, before M2 was split into fixed
and switched groups. Note that the high-gain IIP3 is set by the buffer, so the score rises where
the gain falls, and that the noise figure is lowest at 10 to 12 S/V.

## 6. Testbenches

Each testbench is a plain ngspice deck in `benches/`, named as the locked limits name it. Every
source has 50 Ω and every edge a finite rise time, the reference has a 1 MΩ shunt and the output a
50 Ω load. Every deck that drives `rfin`, the model's whole-circuit decks among them, places the
chip's pad of `benches/rfin_pad.sp` at `rfin` (`Xpad rfin vdd 0 rfin_pad`), so every row is judged
with it: the kit's `diodevdd_2kv` and `diodevss_2kv` and 30.7 fF for an 80 µm TopMetal2 pad,
85 fF in all at 27 °C. Every configuration adds the kit's `sg13g2_esd.lib` by `[spice] include`,
because signoff's header leaves it out. The figures are computed by `lna/measure.py` from the data
that each deck writes, as its `post` in `signoff/lna.toml`.

| Testbench | Analysis | Figures |
|---|---|---|
| `sp_hg`, `sp_lg` | .sp from 0.1 to 10 GHz (40 points a decade) and from 2.40 to 2.48 GHz in 10 MHz steps | `s21_min_db`, `s11_max_db`, `s21_2g44_db`, `k_min`, `delta_max` |
| `step` | .sp across the band in both ranges in one run, so that both see one mismatch sample | `step_min_db`, `step_max_db` |
| `noise_hg` | .noise across the band, source and load noiseless, F = 1 + en²/(4kT0·50 Ω), T0 = 290 K | `nf_max_db` |
| `iip3_lg`, `iip3_hg` | two tones at 2.44 and 2.46 GHz, −25 dBm (−35 dBm in high gain) available each, 70 ns by trapezoidal integration at 10 ps, read from 20 to 70 ns | `iip3_dbm` (the worse side) |
| `tran` | reference on from the start, vdd ramped from 20 to 120 ns with `en` tied to it, a −30 dBm tone from 450 to 524 ns and from 710 ns, high gain read from 480 ns, lg switched at 525 ns with a 1 ns edge through 1 kΩ, low gain read from 740 ns | `hg_gain_db`, `step_db`, `power_mw`, `core_hg_ma`, `core_lg_ma`, `core_shift_pct`, `buffer_bias_hg_ma`, `x_hg`, `x_lg`, `vcas_min`, `x_min`, `iref_max` |
| `tran_vdd_first` | as `tran`, with the reference turned on after vdd (`make powerup`) | the same |
| `model` | a command (`lna/model_bench.py`): DC, AC and .noise runs of the core alone in each range, three at a time, the fit of the model, and .sp and .noise of `lna_top` in the three ranges | `s21_err_db`, the model's figures (`model_*`) and the transistors' (`ip_*`) |
| `sp_vlg` | as `sp_lg` in the third range | `s21_min_db`, `s11_max_db`, `k_min`, `delta_max` |
| `step_vlg` | .sp across the band in the low-gain and third ranges in one run | `step_min_db`, `step_max_db` |
| `iip3_vlg` | as `iip3_lg` in the third range, −25 dBm a tone | `iip3_dbm` |
| `powerdown` | vdd ramped with `en` low and the reference off, then `en` and the reference on from 5.2 to 7.2 µs and off again; free step, no tone; the current of vdd and iref averaged from 4.12 to 5.12 µs after each power-down starts, and M1's gate (`v(xdut.gl)`) at the end of each reading | `pd_ramp_ua`, `pd_fall_ua`, `pd_current` (the larger), `pd_gate` (the larger magnitude), `on_current_ma` |
| `wake` | `en` and the reference rise together at 300 ns with a −30 dBm tone from one window before; the gain read in 50 windows of 25 cycles, the settled value the mean of the last five; then, with the tone off, `lg2` to the third range and back | `wake_time_ns`, `mode_x_min`, `settle_third_ns`, `settle_back_ns` |
| `supply` | .sp of the three ranges behind 1 nH and 0.2 Ω and on an ideal supply, in one run (alterparam and reset) | `s21_shift_db`, `step_shift_db`, `k_min`, `delta_max`, `dump_headroom_v` and each range's S21 |

Every deck but the noise decks runs with ngspice's KLU solver, which gives the figures of SPARSE
to four or five digits (tt, extracted core, the benches of section 3) in about half to a third of
the time. The noise decks keep SPARSE, because KLU breaks `.noise` in this ngspice.

Four configurations outside `signoff/` hold the benches that run once outside CI, on both
extracted blocks with the pad, at tt unless named: `linearity/linearity.toml` (`compress` and
`desense`, one tone or a wanted tone and a blocker 80 MHz above it, 70 ns at a 5 ps step, read
from 20 to 70 ns, `lna/linearity.py`), `ripple/ripple.toml` (`ripple_lg`, 10 mV of 10 MHz ripple
on vdd in the low-gain range, read from 600 to 700 ns, `lna/ripple.py`),
`crossings/crossings.toml` (the five crossings of `doc/crossings.rst`) and `highest/highest.toml`
(`highest`, at ss_hot and ff_cold, `lna/highest.py`). `highest` steps a 2.44 GHz tone from −10 to
+5 dBm available in 16 steps of 20 cycles, with the pad in place, reads M1's peak and mean gate
voltage over the last 10 cycles of each step (trapezoidal integration at 10 ps, reltol 1e-4), and
gives the level at which the peak reaches 1.32 V by interpolation.

`core_shift_pct` is 100·(`core_lg_ma`/`core_hg_ma` − 1), M1's current read in Ls in both ranges.
The time steps were chosen at tt on the schematic, while Ct was still being tuned, by the runs
below, each in one ngspice thread with the other runs of the table beside it on 8 cores. A
two-tone bench at 5 ps agrees with 2 ps within 0.05 dB, and 10 ps does not (0.47 dB in the
low-gain IIP3), so 5 ps is used.

| Bench and step | IIP3 (dBm) | Gain (dB) | Time (s) |
|---|---|---|---|
| `iip3_lg`, 2 ps | −0.54 | 5.83 | 202 |
| `iip3_lg`, 5 ps | −0.51 | 5.79 | 95 |
| `iip3_lg`, 10 ps | −0.07 | 5.62 | 51 |
| `iip3_lg`, 20 ps | −2.98 | 5.46 | 59 |
| `iip3_hg`, 2 ps | −10.41 | 16.20 | 182 |
| `iip3_hg`, 5 ps | −10.44 | 16.21 | 86 |

For `tran` with the tone from 200 ns, gear at a 5 ps step read 16.11 dB of high-gain gain and a
9.67 dB step in 641 s. Trapezoidal integration read 16.11 dB and 9.68 dB at a 10 ps step (336 s)
and 16.15 dB and 9.63 dB with a free step (197 s), while gear with a free step read 15.19 dB,
because it damps the tone. `tran` therefore runs with trapezoidal integration and a free step.
Its timing was later moved (the readings at 480 and 740 ns), because the low-gain gain was still
settling at the ss corners (`doc/failures.rst`).

To make room in CI, the runs below were then made on the extracted core with the modes, each in
one ngspice thread. The tone of `tran` is now on only from 30 ns ahead of each reading, and a
second generator cancels it after a whole number of cycles once the high-gain reading is over.
That reads the same gains within 0.01 dB (16.133 dB and a 9.827 dB step at ss_cold, against
16.132 dB and 9.826 dB with the tone from 200 ns) in 120 s instead of 420 s. The two-tone
benches run by trapezoidal integration at 10 ps, which reads IIP3 within 0.02 dB of gear at 5 ps
and of trapezoidal integration at 2 ps in 62 s instead of 115 to 124 s. Their print step of 1 ps
sets ngspice's first step to 10 fs, because a first step of 0.05 to 0.1 ps failed to converge
from the operating point. reltol stays at 1e-4, because 1e-3 damped the tone by about 1 dB in
`tran` and `wake`. Each time is the wall time of one run with seven others beside it on the 8
cores.

| Bench, corner and integration | IIP3 or gain | Time (s) |
|---|---|---|
| `iip3_lg`, ss_cold, gear at 5 ps | −1.678 dBm | 115 |
| `iip3_lg`, ss_cold, trapezoidal at 5 ps | −1.676 dBm | 124 |
| `iip3_lg`, ss_cold, trapezoidal at 10 ps | −1.683 dBm | 62 |
| `iip3_lg`, ss_cold, trapezoidal at 2 ps | −1.672 dBm | not timed |
| `iip3_hg`, ss_cold, trapezoidal at 10 ps | −11.857 dBm (gear at 5 ps: −11.850) | not timed |
| `iip3_vlg`, ss_cold, trapezoidal at 10 ps | 5.456 dBm (gear at 5 ps: 5.471) | not timed |
| `tran`, ss_cold, tone from 200 ns | 16.132 dB high gain, 9.826 dB step | 420 |
| `tran`, ss_cold, tone around the readings | 16.133 dB high gain, 9.827 dB step | 120 |
| `tran`, ss_cold, tone around the readings, reltol 1e-3 | 14.798 dB high gain, 9.633 dB step | 38 |

The rows of this table were run before the dump node's resistors were shortened. On the final
netlist, gear at 5 ps and trapezoidal integration at 10 ps read 1.846 and 1.841 dBm in low gain at
tt and 9.695 and 9.681 dBm in the third range at ss_cold.

## 7. Model

`lna/model.py` holds the amplifier as equations, one short function a quantity: the input
impedance of the degenerated stage with Cin, Lg, Ls, Ct and their losses, the drain current that
it delivers, the cascode's share at out, the tank, and the follower into Cout and the 50 Ω load.
The noise factor is a sum of named terms (Lg, gate resistance, M1, Ls and Rb, cascode, load,
follower), each carried to the load by the same equations. IIP3 cascades M1's a3, with the a2
products that Ls and the input network return to the gate, and the follower's b3. Compression
and blocker desensitisation use M1's DC curve and the follower's shorted DC curve with an
AC-coupled load, whose mean current is zero, so the sink current bounds the negative swing.

The design values of Cin, Lg, Ls, Ld, Cout, the line loads and the chip's pad are the model's own
inputs (`Design`). The series loss of Lg, Ls and Ld has the temperature coefficient of `ind_q8`
(3.0·10⁻³/K against 27 °C), and the bench sets `Design` to its corner's temperature, so the model's
inductors are those of the transistor runs it is compared with. The pad enters as 85 fF across the source (its metal and its ESD pair at 1.2 V
and 27 °C, 82 to 88 fF from −40 to 85 °C in an AC run of `benches/rfin_pad.sp`), with 30 fF more
for Cin's bottom plate on `rfin` (29.9 fF in the extracted `lna_rf`). The whole-circuit runs of
the bench place the same pad, so `model_agreement` compares like with like. Everything else comes
from runs of the blocks at the corner, made by the bench `model` through `lna/blocks.py` with the
decks of `benches/model/` on the extracted core and RF block: the operating point, DC sweeps of M1
(gm1, a2, a3, gmb, the steering share, Rb) and of the follower (gm4, b1, b3, its large-signal
curves), AC runs of the core driven at each port in turn (Ct, the gate's and source's capacitance
to ground, gm1's phase, rg, the cascode's loss, the admittances at out and so), .noise runs of the
core, and the AC and .noise runs of the tank alone (Ld of `lc_load` with Ct and Rp of the
extracted `lna_rf`). Both model benches name both drawn blocks as their cells, because a command
bench gets the netlists of its named cells only. The same bench then runs `lna_top` on transistors
at the same corner and prints `s21_err_db`, the difference of the high-gain S21 at 2.44 GHz, which
the row `model_agreement` holds within 1 dB. The model's own figures are printed beside it as
`model_*`, and the transistors' as `ip_*`. `tests/test_model.py` checks the equations against
known answers.

The third range is fitted by a bench of its own, `model_vlg`, from the same block runs in that
range, and its row `vlg_model_agreement` holds the third range's S21 within 1 dB. Keeping it apart
lets the Ls fault rerun only the high and low ranges.

The block runs of one corner go three at a time, each in a folder of its own: both ranges'
operating points first, then their DC, AC and noise runs, the follower's sweep, the tank and the
runs of `lna_top`. From all nodes at zero, Newton's first operating point swings between states of
the range logic, and ngspice then falls back to gmin stepping, so every deck of the bench gets
`.nodeset` levels for five nets of the logic in its range (`LOGIC_LEVELS` in `lna/blocks.py`). In
the CI run of section 3 none of the 144 runs of the benches `model` and `model_vlg` and of the Ls
fault at the four corners needed gmin stepping. A 1 TΩ `rshunt` did not do this, because the
singular nodes sit inside the PSP devices (`doc/failures.rst`).

The planted faults change the way `lna_top` joins the blocks, a block outside the core, the
power-down switches (in the schematic and the drawn core alike) or the layout, as listed below.
Each is a patch that `signoff run` applies to a copy of the project.

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/tank_to_ground.patch` | Ld returned to vss inside `lc_load` | `hg_s21` |
| `tests/faults/ls_digits_swapped.patch` | Ls typed as 3.17 nH in `lna_top` | `model_agreement` |
| `tests/faults/lg_digits_swapped.patch` | Lg typed as 2.5 nH in `lna_top` | `hg_s11` (not `model_agreement`, see `doc/failures.rst`) |
| `tests/faults/rc_switch_tied_on.patch` | the switch at the top of Rc with its gate on vss, so it never opens | `pd_current` (103 µA at tt) |
| `tests/faults/rd_pulldown_missing.patch` | the pull-down on rd left out | `pd_gate` (M1's gate keeps its on-state charge after `en` falls); `pd_current` reads only 50 nA |
| `tests/faults/vdd_riser_on_vss.patch` | the riser of the buffer's vdd bus joined to the vss track in the layout | LVS (`signoff/core.toml`) |
| `tests/faults/cin_turned_over.patch` | Cin drawn turned over in `lna_rf`, its top plate on `rfin` | LVS (`signoff/rf.toml`) |

In the run of section 3 the model holds the high-gain S21 within 0.15 to 0.20 dB of the
transistors at the four corners and the third range's within 0.16 to 0.23 dB, and the Ls fault
moves the high-gain difference to 3.5 to 4.1 dB. Its noise figure reads 0.16 to 0.20 dB above the
transistors, and its high-gain IIP3 2.1 to 2.5 dB above the two-tone benches. Its compression and
blocker levels at tt are 0.5 to 2.9 dB above the transistor points of `make linearity` (on the
same circuits) in high and low gain and 3.5 to 4.6 dB below them in the third range, so the
transistor figures are the ones to design with. Where a large-signal sweep swings M1's gate past
the 0.8 V of the core's DC sweep before the gain has fallen, the bench logs that level as not
computed and leaves it out (the third range's P1dB at ff_cold), because past that swing the
model's a2 term, a power series, no longer holds. The datasheet (sections 4 and 6) gives the
model's figures, its noise terms and the large-signal points, and `doc/failures.rst` records how
the model was brought to this.

## 8. Layout

The core is drawn by `layout/core.py` with gdstk, which places the kit's devices (made one at a
time through KLayout's PCells by `layout/pcells.py`) and draws the wiring as rectangles. `make
gds` writes `build/gds/lna_core.gds`, which is built in CI and never committed. Each run of the
kit's PCells gets a temporary folder of its own (`TMPDIR`, in `layout/kit.py`), because the kit's
PCell loader writes its preprocessed modules to fixed names there and deletes them, and
sign-off builds the faults' copies side by side. Three clean clones running `make gds` at once
gave 6 good builds of 6 in two rounds, against 5 of 6 without it. The core is
307.9 µm × 444.4 µm (136,831 µm², the figure `lna_core.area_um2` of `signoff/core.toml`), against
138 µm × 164 µm (22,563 µm²) before the modes and the decoupling were added. The supply bank and
the dump node's capacitors take 196 µm of its height, 14 cap_cmim of 5 pF. Above them sit the
input stage, the buffer and bias, the enable switches and the range logic, then a channel of
Metal5 tracks that joins the blocks through Metal4 risers, then the bias passives and the third
range's filters.

| File | Block | Matching |
|---|---|---|
| `layout/input_stage.py` | M1, its replica, M2r, the cascode row, Cex | M1 in two 30-finger halves with gate contacts at both ends, the replica and its cascode copy in the middle of M1's row, dummies at both ends; M2 and the pair of 7 interleaved about the row's centre among M3, M2s at both ends with shared drains; one M3a finger ends the row, because the 29 fingers that drain into vdump are odd in number |
| `layout/buffer_bias.py` | M4, M5 and its replica, the sink switch, the PMOS mirror, the reference diode | M5 in two rows of 19 finger slots, its replica at the centre of the upper row on an island of its own, poly dummies at both ends of each row, the replica's source on the sink's tail; the PMOS copies in one row with the diode at the centre |
| `layout/controls.py` | the enable switches (`switches`) and the range logic (`logic`) | NMOS and PMOS in two rows with substrate and well ties every six devices |
| `layout/passives.py` | Rb, Cr, Rc, Cc, Rs, Cs and the vsh and vst filters (`passives`); the vah and vat filters and the delay (`filters`) | the MIM capacitors of each block on one vss plate |
| `layout/supply.py` | the dump node's RC sections and the supply bank | 14 equal MIMs on one vss plate, joined on TopMetal1 |

Every port of `lna_core` is labelled in the top cell on the pin that carries it to the outline.
`g`, `src`, `out` and `so` leave by the left edge on TopMetal2, which holds nothing else in the
core. `g` and `src` take 8 µm stubs into the top and bottom plates of Cex, while `out` and `so`
rise from their own wires to TopMetal2 runs that pass above Cex, clear of its plates, so that `out`
couples no more than 0.65 fF into `g`. `vss` takes the left end of its bus. `vdd` comes off the
buffer's bus, which draws its current, through TopVia1 along the whole bus. The static pins are
Metal3 stubs at the right edge, fed by Metal2 lines that run above the vss bus and above the range
logic, away from every RF net. This wiring raises the core's extraction from 2134 fF to 2195 fF
(6.6 fF of it on `out`, 2.8 fF on `g`, 3.8 fF on `src` and 9.8 fF on `so`), and at tt it moves
the high-gain S21, S11 and noise figure by +0.03, −0.37 and +0.01 dB (`sp_hg` and `noise_hg` of
`signoff/lna.toml`). Substrate ties run along every NMOS row. `layout/rules.py` measures two rules of the specification on the built GDS, and `make test`
runs it: the largest distance from any N+ area outside an NWell to a substrate tie (LU.b, at most
20 µm), and the smallest space beside each wide line on Metal1 to Metal5 and TopMetal2. The
figures of `make rules` on this commit's GDS are given below.

| Figure | Value | Required | Margin |
|---|---|---|---|
| LU.b, largest N+ to tie distance | 17.70 µm | at most 20 µm | 2.30 µm |
| Metal1, space beside a wide line | 0.330 µm | 0.22 µm | 0.110 µm |
| Metal2, space beside a wide line | 0.300 µm | 0.24 µm | 0.060 µm |
| Metal3, space beside a wide line | 0.300 µm | 0.24 µm | 0.060 µm |
| Metal4, space beside a wide line | 0.300 µm | 0.24 µm | 0.060 µm |
| Metal5, space beside a wide line | 0.600 µm | 0.24 µm, or 0.60 µm past 10 µm of width and run | 0.100 µm (smallest of any pair) |
| TopMetal2 | no wide line | | |

The drawn core is shown below (`make layout-png`).

![lna_core layout](doc/layout.png)

The RF block `lna_rf` is drawn by `layout/rf.py` in the same way and written by `make gds` to
`build/gds/lna_rf.gds`. Cin and Cout (57.7 µm squares) stand side by side, each on a Metal5
bottom plate of its own, and a column on the right holds Ct (20.5 µm) with Rp and a substrate tie
below it. Pads lie below the block, so `rfin` and `rfout` are the bottom plates at the bottom
edge, and the core lies above it, where `gi`, `so` and `out` leave on TopMetal1 tabs of 6, 6 and
4 µm from the top plates, which end in TopMetal2 pins 2.3 µm clear of the plates. Rp is two
upright rsil legs of 0.5 µm by 16.8 µm below Ct, joined at their feet on Metal1. The first leg
reaches Ct's top plate through a Metal2 pad and a via stack to TopMetal1, because its head cannot
hold a TopVia1, and the second reaches Ct's bottom plate on Metal5, which a 2 µm Metal5 strap
joins to `vdd`. `vdd` and `vss` leave by the right edge on TopMetal2 pads over that strap and over
the tie's bar. The block is 143.5 µm × 63.2 µm (9,069 µm², `lna_rf.area_um2`
of `signoff/rf.toml`), and its extraction holds 103 fF of wiring capacitance, most of it the bottom plates of Cin and Cout on `rfin` (29.9 fF) and `rfout` (29.3
fF). The plates of Cin and Cout, 4.2 µm apart, couple `gi` to `so` by 2.0 fF, which moved S21 by
0.01 dB when it was left out of the extracted netlist (`sp_hg` of `signoff/rf.toml` at tt). The
two blocks together take 144,052 µm². `make rules` runs on both GDS files: `lna_rf` has no N+ area
and keeps 0.36 µm of margin beside its wide Metal5 lines.

![lna_rf layout](doc/layout_rf.png)

`signoff/rf.toml` (kind analog) judges the RF block alone, with its own locked row `rf_hg_s21`
(the high-gain S21 with `lna_rf` extracted and the core on its schematic). A slip that turns Cin
over, its top plate on `rfin` (`tests/faults/cin_turned_over.patch`), is planted there, and LVS
catches it, because netgen does not swap the two plates of a cap_cmim.

`layout/lef.py` writes an abstract of each drawn block from its GDS, and `make gds` writes
`build/gds/lna_core.lef` and `build/gds/lna_rf.lef` beside the GDS (neither is committed). Each
holds the block's outline as its size, each port as a PIN on the rectangles of metal under its
label, and OBS over the whole outline on every routing layer from Metal1 to TopMetal2, but for a
cut-out around each pin on the pin's own layer, the pin grown by that layer's routing pitch in the
kit's technology LEF, or by the kit's space beside a line of the pin's width where that is larger
(0.6 µm beside the 58.9 µm plates of `rfin` and `rfout`). On TopMetal1 and TopMetal2 a cut-out never opens a capacitor's plates (its
MIM and the Metal5 around it) unless the pin itself is drawn there. A chip's router thus reaches
every pin and still crosses no plate, which matters most over the RF block, where a TopMetal2
wire across Cin's top plate would couple into `gi`, ahead of M1's gate. The script fails when a
pin does not touch the outline, when an OBS comes within its layer's spacing of a pin, when other
metal lies in a cut-out, when a label lies on no metal or on metal that is not a rectangle, or
when the block has no label or does not start at the origin (`tests/test_lef.py`).
`signoff/core.toml` and `signoff/rf.toml` list the abstracts, so signoff's `lef` check judges
them.

`make route-trial` places each abstract in a die with the kit's technology LEF, joins its signal
pins to die pins with OpenROAD's `place_pins`, and runs `global_route` and `detailed_route`
(`layout/route_trial.tcl`). It fails on global-routing congestion, on a pin with no access point
and on any violation of the detailed router. The supply pins need a power grid, so they are left
out. It runs outside CI, and on commit 912538d both blocks route with no violation. The abstracts of the commit
before the pins were brought to the outline fail it, the core's with congestion around its
inner pins and, where congestion is allowed, with no access point for `en`.

## 9. Open items

`signoff/pending` lists what is not met or not built, and CI prints it. It holds two rows. The
stretch row `hg_iip3_stretch` gates nothing and is met at tt, ss_hot and ff_cold (−8.69, −8.82 and
−8.05 dBm) but missed at ss_cold (−11.01 dBm against −10 dBm). Three attempts, each recorded in
`doc/failures.rst`, took it from −13.18 dBm, in the order of the sink's current and headroom, a
flatter gain over temperature and the gain to spare. The output IP3 at ss_cold is then +5.20 dBm,
1.0 dB short of what the stretch needs at that corner's gain. No gain is left (S21 keeps 0.10 dB
beyond its 1 dB margin at ss_hot_fastrc), and 1.0 dB more from the class-A follower would take
about 0.7 mW more than the 7.53 mW that this work may spend at tt, so the analysis there supports
marking the row out of reach. `rx_extracted` is a tool row: signoff does not rename a probe two
levels into the extracted core, so the replica node is read from operating points of the
schematic. Every row of the specification and every row of the project's own is met at every
corner, all five planted faults of `signoff/lna.toml` are caught on their rows, and every own row
that the crossings' benches judge is met at the five crossings (`doc/crossings.rst`).

## 10. References

- J. Chung and A. A. Iliadis, "Novel Approach and Methods for Optimizing Highly Sensitive Low Noise
  Amplifier CMOS IC Design for Congested RF Environments", Electronics 11 (2022) 976: the gm/ID
  sizing steps (Section 2.2) and the figure of merit (equation 3).
- H. Bouali, B. Benhala and H. Bouyghf, "Optimal Design of CMOS 0.18 μm Low Noise Amplifier using
  Multi-Objective Artificial Bee Colony Algorithm": the input-match equations (Section 4.1,
  equations 7 and 8), extended here by Cin and the inductor losses.
