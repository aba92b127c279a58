# lna2g4 datasheet

2.4 GHz low-noise amplifier with three gain ranges and a power-down, hard IP on IHP SG13G2
(sg13_lv MOS).

## 1. Description

lna2g4 amplifies the 2.40 to 2.48 GHz band for the receiver of an industrial wireless sensor node.
An inductively degenerated common-source stage (M1) is matched to 50 Ω by Lg and Ls and loaded by
a parallel LC tank through a cascode. The cascode on M1's drain has 32 conducting fingers in every
range. A fixed group of three (M2) always feeds the tank, a pair of 22 feeds the tank in high gain
and a dump node otherwise, and a pair of 7 feeds the tank except in the third range. The low-gain
range therefore takes about 10 dB of gain away and the third range about 20 dB, while M1's bias
and the input match stay where they are. A source follower drives the 50 Ω load. A
current-mirror bias, fed by a 50 µA reference, sets M1 and the follower through replicas. With
`en` low every current path is switched off, and the core carries its own supply decoupling, so it
holds its gain behind a bond wire.

Features:

- 15.05 to 16.26 dB of S21 in high gain, a 10.0 to 10.4 dB step to low gain and a 9.5 to 9.7 dB
  step on to the third range over the corners
- noise figure 1.93 to 3.12 dB in high gain
- S11 below −14.4 dB in every range, unconditionally stable from 0.1 to 10 GHz
- IIP3 of −1.8 dBm or better in low gain and +4.7 dBm or better in the third range
- 7.53 mW at 1.2 V (tt); 28 to 52 nA with `en` low, 0.56 µA at 1.32 V and 85 °C on fast devices
- within 0.5 dB of its gain 277 ns or less after `en` rises
- S21 within 0.13 dB and both steps within 0.02 dB behind a supply line of 1 nH and 0.2 Ω
- 1.08 to 1.32 V, −40 to 85 °C, three static pins (`en`, `lg`, `lg2`)
- two drawn blocks, the core (307.9 µm × 438.4 µm) and the RF block with Cin, Cout and the
  tank's Ct and Rp (143.5 µm × 60.9 µm), each with a LEF abstract; the inductors are lumped
- matched with the chip's pad and 2 kV ESD pair in front of `rfin` (85 fF)

The block diagram of the IP (`lna_top`) is shown below. Cin, Cout and the tank's Ct and Rp are
drawn in the RF block `lna_rf`, Lg, Ls and Ld are lumped, and the drawn core `lna_core` holds
everything else.

```
 rfin -Cin- Lg -+- g --|M1|-- x -+-|M2|---- out -+- Ld || Ct || Rp --- vdd
                |  Cex |        |  (vcas)       +--|M4|-- so -Cout-- rfout
                |     src       +-|M2s|,|M2a|-- out        |
           Rb --+      Ls       |  (vsh, vah)             M5 (nb)
            |          vss      +-|M3|,|M3a|--- vdump      |
                                   (vst, vat)             Ms5 (en)
    bias:    iref -> M6 -> M7 -> Ms7 (en) -> PMOS diode -> copies -> M1 and M5 replicas
    steer:   lg, lg2, enb -> NOR gates on vsth -> vsh, vst;  lg2 -> 87 ns RC -> vah, vat
    supply:  vdd -> 30 ohm, 10 pF -> 30 ohm, 10 pF -> vdump;  bank of 40 pF, and 10 pF behind 5 ohm
```

## 2. Ports and pin conditions

The ports of `lna_top` and their conditions are listed below.

| Port | Direction | Condition |
|---|---|---|
| `rfin` | input | 50 Ω source through the chip's pad, which the match assumes at 85 fF (section 7.2); DC-blocked by Cin inside the IP |
| `rfout` | output | 50 Ω load, DC-blocked by Cout inside the IP |
| `lg` | input | static CMOS level: 0 V for high gain, vdd for low gain |
| `lg2` | input | static CMOS level: vdd selects the third range whatever `lg` is |
| `en` | input | static CMOS level: vdd enables the IP, 0 V powers it down |
| `iref` | input | 50 µA sunk into a diode-connected NMOS at about one Vgs; must be turned off together with `en`, because the diode would otherwise go on sinking it; the benches feed it with a 1 MΩ shunt |
| `vdd` | supply | 1.08 to 1.32 V |
| `vss` | supply | ground and substrate |

The pins select the modes as below. The gain is given as the width of the cascode fingers that
feed the tank.

| `en` | `lg` | `lg2` | Mode | Fingers to the tank | Gain from high gain |
|---|---|---|---|---|---|
| 0 | any | any | power-down | none | off |
| 1 | 0 | 0 | high gain | 32 | 0 dB |
| 1 | 1 | 0 | low gain | 10 | −10.1 dB of width |
| 1 | any | 1 | third range | 3 | −20.6 dB of width |

The ports of the drawn core `lna_core` are `g`, `src`, `out`, `so`, `lg`, `lg2`, `en`, `iref`,
`vdd` and `vss`, and those of the RF block `lna_rf` are `rfin`, `gi`, `out`, `so`, `rfout`, `vdd`
and `vss`, each labelled on metal in its block's top cell. `lna_top` joins the core to Lg, Ls,
Ld and the RF block.

## 3. Operating conditions

The IP is specified over the conditions below. Every figure of sections 4 and 5 is simulated at
these four corners, with the resistors and capacitors at their matching corners.

| Corner | MOS | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.20 V | 27 °C | typical |
| ss_hot | slow | 1.08 V | 85 °C | worst case |
| ss_cold | slow | 1.08 V | −40 °C | worst case |
| ff_cold | fast | 1.32 V | −40 °C | best case |

## 4. Electrical characteristics

Every row of the specification is given below with its smallest, typical and largest figure
over the four corners of section 3 (and over the 30 fixed-seed mismatch samples at tt for the
mismatch rows). Every figure comes from `lna_top` with the drawn core extracted by Magic
(wiring capacitance) inside the schematic's inductors, tank, RF capacitors and line loads. The
run is `signoff run signoff/lna.toml` as `.ci/run` ran it on a clean clone of commit 52102d6 on
2026-12-24. Every row is met, and the stretch row on the high-gain IIP3 is missed at ss_cold; a
stretch row gates nothing.

| Row | Min | Typ (tt) | Max | Limit | Unit | Netlist |
|---|---|---|---|---|---|---|
| hg_s21 | 15.05 | 15.46 | 16.26 | >= 12 | dB | extracted |
| step_min | 10.02 | 10.25 | 10.40 | >= 8 | dB | extracted |
| step_max | 10.20 | 10.37 | 10.44 | <= 12 | dB | extracted |
| step_min_mismatch | 10.11 |  | 10.46 | >= 8 | dB | extracted |
| step_max_mismatch | 10.23 |  | 10.58 | <= 12 | dB | extracted |
| hg_nf | 1.93 | 2.54 | 3.12 | <= 5 | dB | extracted |
| lg_iip3 | -1.81 | 1.84 | 1.86 | >= -8 | dBm | extracted |
| hg_s11 | -26.19 | -22.96 | -17.06 | <= -7 | dB | extracted |
| lg_s11 | -24.64 | -18.32 | -14.68 | <= -7 | dB | extracted |
| hg_k | 26.29 | 29.23 | 36.53 | >= 1 |  | extracted |
| hg_delta | 0.96 | 0.97 | 0.97 | <= 1 |  | extracted |
| lg_k | 226.71 | 260.88 | 303.51 | >= 1 |  | extracted |
| lg_delta | 0.96 | 0.97 | 0.97 | <= 1 |  | extracted |
| power | 7.53 | 7.53 | 7.53 | <= 12 | mW | extracted |
| function_tt | 15.67 | 15.67 | 15.67 | >= 12 | dB | extracted |
| function | 14.97 | 15.67 | 16.13 | >= 12 | dB | extracted |
| function_step_tt | 10.20 | 10.20 | 10.20 | >= 8 and <= 12 | dB | extracted |
| function_step | 9.94 | 10.20 | 10.34 | >= 8 and <= 12 | dB | extracted |
| model_agreement | 0.08 | 0.11 | 0.17 | <= 1 | dB | extracted |
| hg_nf_stretch (stretch) | 2.54 | 2.54 | 2.54 | <= 3.5 | dB | extracted |
| hg_iip3_stretch (stretch) | -11.86 | -9.60 | -9.32 | >= -10 | dBm | extracted |

Run: `signoff run signoff/lna.toml, .ci/run on a clean clone of 52102d6`; typed by `lna/datasheet.py` from its `spec/values.csv`.

The project's own rows of the modes, the third range and the supply follow, from the same run.

| Row | Min | Typ (tt) | Max | Limit | Unit | Netlist |
|---|---|---|---|---|---|---|
| wake_time | 184.43 | 225.41 | 276.64 | <= 1000 | ns | extracted |
| mode_x_min | 0.28 | 0.44 | 0.55 | >= 0.2 | V | extracted |
| vlg_model_agreement | 0.15 | 0.21 | 0.21 | <= 1 | dB | extracted |
| vlg_iip3 | 4.75 | 4.75 | 9.68 | >= -8 | dBm | extracted |
| vlg_step_min_mismatch | 9.22 |  | 9.74 | >= 8 | dB | extracted |
| vlg_step_max_mismatch | 9.33 |  | 9.84 | <= 12 | dB | extracted |
| pd_current | 0.03 | 0.04 | 0.05 | <= 1 | uA | extracted |
| iref_max | 0.52 | 0.59 | 0.66 | <= 1.32 | V | extracted |
| supply_s21_shift | 0.04 | 0.07 | 0.13 | <= 0.3 | dB | extracted |
| supply_step_shift | 0.01 | 0.02 | 0.02 | <= 0.3 | dB | extracted |
| supply_k | 29.37 | 32.68 | 40.52 | >= 1 |  | extracted |
| supply_delta | 0.96 | 0.97 | 0.97 | <= 1 |  | extracted |
| supply_dump_headroom | 0.48 | 0.48 | 0.54 | >= 0.35 | V | extracted |
| vlg_step_min | 9.52 | 9.52 | 9.68 | >= 8 | dB | extracted |
| vlg_step_max | 9.58 | 9.62 | 9.72 | <= 12 | dB | extracted |
| vlg_s11 | -23.90 | -17.95 | -14.47 | <= -7 | dB | extracted |
| vlg_k | 1132.35 | 1334.83 | 1528.54 | >= 1 |  | extracted |
| vlg_delta | 0.96 | 0.97 | 0.97 | <= 1 |  | extracted |

Run: `signoff run signoff/lna.toml, .ci/run on a clean clone of 52102d6`; typed by `lna/datasheet.py` from its `spec/values.csv`.

### 4.1 Model

The model of `lna/model.py` takes its parameters from DC, AC and `.noise` runs of the extracted
core and of the tank at each corner, and the design values of Cin, Lg, Ls, Ld, Cout and the line
loads as its own inputs. Its figures are given below beside those of the transistors. The rows
`model_agreement` and `vlg_model_agreement` hold the high-gain and third-range S21 at 2.44 GHz
within 1 dB, and the model meets them within 0.17 and 0.21 dB. S11 near the match, where a few
ohms move it by many dB, and the noise figure (0.2 dB high in high gain) agree less closely, and
the model's IIP3 in high gain is 2.5 to 3.0 dB above the two-tone benches.

| Figure | Unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21, high gain, 2.44 GHz | dB | 15.84 (15.73) | 15.35 (15.18) | 16.49 (16.38) | 16.06 (15.98) |
| S21, low gain, 2.44 GHz | dB | 5.21 (5.41) | 4.88 (5.06) | 6.03 (6.22) | 5.40 (5.55) |
| S11, high gain, 2.44 GHz | dB | -18.56 (-26.90) | -23.50 (-33.91) | -22.86 (-27.81) | -15.40 (-18.79) |
| S11, low gain, 2.44 GHz | dB | -18.60 (-20.19) | -23.57 (-29.93) | -22.95 (-25.92) | -15.42 (-15.71) |
| NF, high gain, worst in band | dB | 2.74 (2.54) | 3.33 (3.12) | 2.30 (2.12) | 2.12 (1.93) |
| NF, low gain, worst in band | dB | 8.68 (7.47) | 9.71 (8.52) | 7.83 (6.66) | 7.45 (6.23) |
| IIP3, high gain | dBm | -7.06 (-9.60) | -7.23 (-9.70) | -8.83 (-11.86) | -6.74 (-9.32) |
| IIP3, low gain | dBm | 0.88 (1.84) | 0.95 (1.16) | 0.46 (-1.81) | 1.56 (1.86) |
| input P1dB, high gain | dBm | -18.96 | -19.30 | -20.70 | -18.40 |
| input P1dB, low gain | dBm | -8.00 | -8.61 | -10.12 | -7.46 |
| blocker for 1 dB desensitisation, high gain | dBm | -20.97 | -20.73 | -22.16 | -20.84 |
| blocker for 3 dB desensitisation, high gain | dBm | -17.20 | -16.83 | -18.49 | -17.22 |
| blocker for 1 dB desensitisation, low gain | dBm | -9.93 | -10.06 | -11.58 | -9.73 |
| blocker for 3 dB desensitisation, low gain | dBm | -6.07 | -6.66 | -8.14 | -6.00 |
| S21, third range, 2.44 GHz | dB | -4.36 (-4.15) | -4.69 (-4.49) | -3.67 (-3.46) | -4.27 (-4.12) |
| S11, third range, 2.44 GHz | dB | -18.62 (-19.68) | -23.61 (-28.49) | -23.02 (-25.24) | -15.43 (-15.44) |
| NF, third range, worst in band | dB | 15.47 (14.71) | 16.69 (16.01) | 14.48 (13.79) | 13.99 (13.17) |
| IIP3, third range | dBm | 3.49 (4.75) | 3.98 (5.81) | 5.32 (9.68) | 4.68 (5.56) |
| input P1dB, third range | dBm | -3.43 | -4.50 | -5.28 | -2.87 |
| blocker for 1 dB desensitisation, third range | dBm | -4.95 | -6.19 | -6.87 | -4.24 |
| blocker for 3 dB desensitisation, third range | dBm | -3.85 | -4.81 | -5.50 | -3.22 |

Run: `signoff run signoff/lna.toml, .ci/run on a clean clone of 52102d6`, bench model; typed by `lna/datasheet.py` from each corner's `model_figures.json` of the benches model and model_vlg. In brackets: lna_top on transistors (extracted core), from the same bench, or for IIP3 from the two-tone benches `iip3_hg` and `iip3_lg` of the same run.

The noise factor of the high-gain range splits into the model's terms below. The cascode term
is the drain-side noise at 2.44 GHz less M1's own noise carried up from 200 MHz; it comes out
slightly below zero, which says that the cascode adds no noise that these runs resolve.

| Term of F - 1 | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Lg | 0.210 | 0.250 | 0.163 | 0.163 |
| gate resistance | 0.045 | 0.054 | 0.033 | 0.035 |
| M1 | 0.373 | 0.504 | 0.309 | 0.255 |
| Ls and Rb | 0.061 | 0.070 | 0.046 | 0.049 |
| cascode | -0.015 | -0.008 | -0.015 | -0.018 |
| load (Ld and Rp) | 0.165 | 0.223 | 0.128 | 0.113 |
| follower and sink | 0.028 | 0.036 | 0.019 | 0.022 |
| sum, F - 1 | 0.867 | 1.129 | 0.682 | 0.620 |

High gain at 2.44 GHz, model of the bench model of `signoff run signoff/lna.toml, .ci/run on a clean clone of 52102d6`; typed by `lna/datasheet.py`.

### 4.2 Compression and blocker desensitisation

The input 1 dB compression of each range, and the small-signal gain of each range at 2.44 GHz
against the level of a blocker at 2.52 GHz, are swept with the model at tt. Transistor-level
transients (`make linearity`, extracted core, tt, 70 ns by gear at 5 ps, on the circuits of commit 52102d6)
are set beside the model at the same levels below. In high gain and low gain the model is
1.0 to 3.4 dB optimistic on these levels. In the third range it is 2.9 to 4.1 dB pessimistic, and past
0.8 V of swing on M1's gate, the end of the DC sweep of its block runs, it has no figure. The
cause of the third range's difference was not found. The transistor figures are the ones to
design with.

| Curve | Range | Level (dBm) | Transistors (dB) | Model (dB) | Model less transistors (dB) |
|---|---|---|---|---|---|
| compression | high | -30 | 15.67 | 15.80 | +0.12 |
| compression | high | -24 | 15.43 | 15.64 | +0.21 |
| compression | high | -23 | 15.33 | 15.58 | +0.25 |
| compression | high | -22 | 15.20 | 15.49 | +0.30 |
| compression | high | -21 | 15.00 | 15.37 | +0.37 |
| compression | high | -20 | 14.70 | 15.17 | +0.47 |
| compression | high | -19 | 14.29 | 14.86 | +0.57 |
| compression | high | -18 | 13.79 | 14.41 | +0.62 |
| compression | high | -17 | 13.22 | 13.86 | +0.64 |
| compression | low | -20 | 5.38 | 5.20 | -0.18 |
| compression | low | -13 | 5.11 | 5.10 | -0.01 |
| compression | low | -12 | 5.00 | 5.05 | +0.05 |
| compression | low | -11 | 4.83 | 4.97 | +0.14 |
| compression | low | -10 | 4.58 | 4.83 | +0.26 |
| compression | low | -9 | 4.21 | 4.59 | +0.38 |
| compression | low | -8 | 3.74 | 4.22 | +0.47 |
| compression | low | -7 | 3.20 | 3.71 | +0.51 |
| compression | third | -20 | -4.10 | -4.37 | -0.27 |
| compression | third | -12 | -3.98 | -4.27 | -0.28 |
| compression | third | -11 | -3.96 | -4.25 | -0.29 |
| compression | third | -10 | -3.93 | -4.23 | -0.31 |
| compression | third | -9 | -3.89 | -4.22 | -0.33 |
| compression | third | -8 | -3.84 | -4.21 | -0.37 |
| compression | third | -7 | -3.79 | -4.23 | -0.44 |
| compression | third | -6 | -3.74 | -4.30 | -0.56 |
| compression | third | -5 | -3.70 | -4.47 | -0.78 |
| compression | third | -4 | -3.69 | -4.90 | -1.21 |
| compression | third | -3 | -3.74 | -5.95 | -2.21 |
| compression | third | -2 | -3.90 | -9.72 | -5.82 |
| compression | third | -1 | -4.21 | beyond the sweep | |
| compression | third | 0 | -4.69 | beyond the sweep | |
| compression | third | 1 | -5.31 | beyond the sweep | |
| compression | third | 2 | -6.03 | beyond the sweep | |
| compression | third | 3 | -6.81 | beyond the sweep | |
| desense | high | -27 | 15.43 | 15.67 | +0.24 |
| desense | high | -26 | 15.34 | 15.62 | +0.28 |
| desense | high | -25 | 15.22 | 15.55 | +0.33 |
| desense | high | -24 | 15.05 | 15.46 | +0.41 |
| desense | high | -23 | 14.81 | 15.34 | +0.53 |
| desense | high | -22 | 14.43 | 15.15 | +0.72 |
| desense | high | -21 | 13.83 | 14.85 | +1.02 |
| desense | high | -20 | 13.00 | 14.38 | +1.38 |
| desense | high | -19 | 12.12 | 13.78 | +1.66 |
| desense | high | -18 | 11.26 | 13.22 | +1.96 |
| desense | high | -17 | 10.46 | 12.75 | +2.28 |
| desense | high | -16 | 9.71 | 12.32 | +2.61 |
| desense | low | -16 | 5.09 | 5.14 | +0.04 |
| desense | low | -15 | 4.99 | 5.10 | +0.12 |
| desense | low | -14 | 4.83 | 5.05 | +0.22 |
| desense | low | -13 | 4.62 | 4.98 | +0.36 |
| desense | low | -12 | 4.25 | 4.85 | +0.60 |
| desense | low | -11 | 3.70 | 4.63 | +0.93 |
| desense | low | -10 | 2.87 | 4.25 | +1.38 |
| desense | low | -9 | 1.98 | 3.70 | +1.72 |
| desense | low | -8 | 1.12 | 3.14 | +2.02 |
| desense | low | -7 | 0.30 | 2.65 | +2.34 |
| desense | low | -6 | -0.56 | 2.18 | +2.74 |
| desense | third | -14 | -3.97 | -4.24 | -0.27 |
| desense | third | -13 | -3.94 | -4.21 | -0.27 |
| desense | third | -12 | -3.90 | -4.19 | -0.28 |
| desense | third | -11 | -3.86 | -4.16 | -0.31 |
| desense | third | -10 | -3.81 | -4.15 | -0.34 |
| desense | third | -9 | -3.75 | -4.15 | -0.40 |
| desense | third | -8 | -3.68 | -4.20 | -0.51 |
| desense | third | -7 | -3.63 | -4.33 | -0.70 |
| desense | third | -6 | -3.61 | -4.63 | -1.02 |
| desense | third | -5 | -3.67 | -5.33 | -1.65 |
| desense | third | -4 | -3.88 | -6.94 | -3.05 |
| desense | third | -3 | -4.33 | -10.99 | -6.66 |
| desense | third | -2 | -5.10 | -11.05 | -5.95 |
| desense | third | -1 | -6.12 | beyond the sweep | |
| desense | third | 0 | -7.14 | beyond the sweep | |
| desense | third | 1 | -8.02 | beyond the sweep | |
| desense | third | 2 | -8.87 | beyond the sweep | |
| desense | third | 3 | -9.98 | beyond the sweep | |
| desense | third | 4 | -11.04 | beyond the sweep | |

The levels at which the gain has fallen by 1 dB (and 3 dB under a blocker) follow. The transistor figure is interpolated between the two points about it, with the lowest point of the range's compression curve as its small-signal gain; a dash marks a drop beyond the last point. The model has no figure where M1's gate swings past the DC sweep of its block runs (0.8 V).

| Figure | Range | Transistors (dBm) | Model (dBm) | Model less transistors (dB) |
|---|---|---|---|---|
| input P1dB | high | -19.9 | -19.0 | +1.0 |
| blocker, 1 dB | high | -22.6 | -21.0 | +1.7 |
| blocker, 3 dB | high | -19.6 | -17.2 | +2.4 |
| input P1dB | low | -9.5 | -8.0 | +1.5 |
| blocker, 1 dB | low | -12.4 | -9.9 | +2.4 |
| blocker, 3 dB | low | -9.4 | -6.1 | +3.4 |
| input P1dB | third | 0.7 | -3.4 | -4.1 |
| blocker, 1 dB | third | -2.0 | -4.9 | -2.9 |
| blocker, 3 dB | third | -0.0 | -3.8 | -3.8 |

Model: bench model of `signoff run signoff/lna.toml, .ci/run on a clean clone of 52102d6` at tt. Transistors: `make linearity` (doc/linearity_points.csv). Typed by `lna/datasheet.py`.

## 5. Modes

### 5.1 Power-down

With `en` low, an NMOS switch opens the copy into the PMOS diode, every PMOS copy is held off,
the gates of M1 and M5 and every cascode gate are held at 0 V, and the resistor that feeds vcas
is switched off at its top, so M1 and M5 are each stacked under an off device and no DC current
flows. The system turns the reference off with `en`. The off current of vdd and `iref` together
is read by `powerdown` 4.12 to 5.12 µs after the supply ramp and after `en` falls from the on
state, because the follower goes on charging Cout in weak inversion for about a microsecond. The
larger of the two readings is the row `pd_current`.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| off current after the ramp (nA) | 40.3 | 51.7 | 28.3 | 31.0 |
| off current after `en` falls (nA) | 40.5 | 49.1 | 28.7 | 32.3 |
| on current of vdd and `iref` (mA) | 6.31 | 5.78 | 5.62 | 6.90 |

Bench `powerdown` of `signoff run signoff/lna.toml` (.ci/run, clean clone of 52102d6), extracted core.

The off current is worst on fast devices when hot. At the crossings of `make crossings` (on
commit 66f6b43 with the same circuits, `doc/crossings.rst`) it is 0.53 µA at 1.08 V and 0.56 µA at
1.32 V, both at 85 °C on fast devices with typical passives.

### 5.2 Wake-up and range switching

`wake` raises `en` and the reference together with a −30 dBm tone at the input and reads the gain
in windows of 25 cycles. The gain is within 0.5 dB of its settled value 184 to 277 ns after the
edge of `en` (row `wake_time`), while pb, Cr, the gate of M1 through Rb and nb charge. The same bench then switches `lg2` from high gain to the third range and back
with the tone off. The lowest voltage on M1's drain x through both switches is 0.28 V or more (row
`mode_x_min`), and the load current settles within 1 % of the high-gain current in the times
below.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| wake time to within 0.5 dB (ns) | 225 | 266 | 277 | 184 |
| high gain to the third range, settling (ns) | 182 | 217 | 223 | 153 |
| third range to high gain, settling (ns) | 155 | 197 | 194 | 120 |
| lowest x through both switches (V) | 0.44 | 0.32 | 0.28 | 0.55 |

Bench `wake` of `signoff run signoff/lna.toml` (.ci/run, clean clone of 52102d6), extracted core.

The gain of each window and x through the switches at tt are drawn below.

![wake-up](wake.png)

### 5.3 Third range

In the third range 29 of the 32 conducting fingers dump into vdump, and three feed the tank. Its
figures from the same run are given below. The pair of seven turns over about 60 to 80 ns after
the pair of 22, so that ten fingers conduct through every crossing of the ranges.

| Figure | Min | Typ (tt) | Max | Unit |
|---|---|---|---|---|
| step from low gain, across the band (`vlg_step_min`, `vlg_step_max`) | 9.52 | 9.52 to 9.62 | 9.72 | dB |
| step from low gain, 30 mismatch samples at tt | 9.22 | | 9.84 | dB |
| S11, highest across the band (`vlg_s11`) | −23.90 | −17.95 | −14.47 | dB |
| IIP3, two tones at −25 dBm (`vlg_iip3`) | 4.75 | 4.75 | 9.68 | dBm |
| Rollett K, lowest from 0.1 to 10 GHz (`vlg_k`) | 1132 | 1335 | 1529 | |
| S21 at 2.44 GHz, `lna_top` on transistors (bench `model_vlg`) | −4.49 | −4.15 | −3.46 | dB |
| NF, worst in band (bench `model_vlg`) | 13.17 | 14.71 | 16.01 | dB |

Benches `step_vlg`, `sp_vlg`, `iip3_vlg` and `model_vlg` of `signoff run signoff/lna.toml` (.ci/run, clean clone of 52102d6), extracted core.

### 5.4 Supply line

The tank, M4 and the cascode return their RF current through vdd. M3 and M3a dump into their own
node vdump, which is fed from vdd through two sections of 30 Ω and 10 pF, and a bank of 40 pF
with a damped part of 10 pF behind 5 Ω sits where the tank's supply and M4's drains meet. `supply`
runs every range behind a supply line of 1 nH and 0.2 Ω and on an ideal supply in the same run.
The lowest S21 across the band is given below in both cases.

| Range | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| high gain, ideal and behind the line (dB) | 15.46, 15.40 | 15.05, 15.09 | 16.26, 16.31 | 15.58, 15.46 |
| low gain, ideal and behind the line (dB) | 5.09, 5.02 | 4.93, 4.91 | 6.10, 6.10 | 5.14, 5.02 |
| third range, ideal and behind the line (dB) | −4.53, −4.60 | −4.64, −4.66 | −3.60, −3.61 | −4.58, −4.71 |
| M3's drain above x, the lower of low gain and third range (V) | 0.48 | 0.49 | 0.54 | 0.48 |

Bench `supply` of `signoff run signoff/lna.toml` (.ci/run, clean clone of 52102d6), extracted core.

S21 moves by 0.13 dB or less, and both steps by 0.02 dB or less, and K stays above 29 with |Δ|
below 0.98 from 0.1 to 10 GHz with the line in every range. M3's drain keeps 0.40 V above x at
every crossing (`doc/crossings.rst`).

## 6. Typical curves

S21 and S11 of the three ranges at the four corners (extracted core, `signoff run
signoff/lna.toml` of .ci/run on a clean clone of 52102d6, benches `sp_hg`, `sp_lg` and `sp_vlg`):

![S21 and S11](s_parameters.png)

Noise figure across the band in high gain (extracted core, bench `noise_hg` of the same run, with
the model of the bench `model` of that run as dashed lines). Noise comes from `.noise` only.

![noise figure](noise_figure.png)

Compression and blocker desensitisation at tt: the model of the benches `model` and `model_vlg`
of the same run as lines, and the transistor-level transients of `make linearity` on the
extracted core as points.

![compression and desensitisation](linearity.png)

The gm/ID curves of one 5 µm × 0.13 µm sg13_lv_nmos finger (`make tables`, ngspice DC sweeps):

![gm/ID curves](gmid.png)

The drawn core (`make layout-png`, from the GDS that `make gds` builds):

![lna_core layout](layout.png)

## 7. Application notes

### 7.1 Inductors and RF capacitors

Cin, Cout and the tank's Ct and Rp are drawn in the RF block `lna_rf`, which is placed beside the
core with its bottom edge towards the pads and its top edge towards the core. The inductors are
lumped and placed beside both blocks. The design is tuned for the values below, with every
inductor at a Q of 8 at 2.44 GHz (series loss fixed at its 2.44 GHz value) and the line loads of
`lna_top` (40 fF on `gi` and 30 fF on each of `g`, `src` and `out`).

| Part | Value | Loss at 2.44 GHz | Device | Where |
|---|---|---|---|---|
| Cin | 5 pF | | cap_cmim 57.7 µm × 57.7 µm, bottom plate on `rfin` | `lna_rf` |
| Lg | 5.2 nH | 9.96 Ω | lumped, outside the kit | beside the blocks |
| Ls | 1.37 nH | 2.63 Ω | lumped, outside the kit | beside the blocks |
| Ld | 4 nH | 7.66 Ω | lumped, outside the kit | beside the blocks |
| Ct (tank) | about 0.63 pF | | cap_cmim 20.5 µm × 20.5 µm, bottom plate on `vdd` | `lna_rf` |
| Rp (tank) | about 0.55 kΩ | | rppd 2 µm × 4 µm | `lna_rf` |
| Cout | 5 pF | | cap_cmim 57.7 µm × 57.7 µm, bottom plate on `rfout` | `lna_rf` |

A cap_cmim's bottom plate carries about 30 fF to the substrate in a 5 pF capacitor, so each one
sits on the node that tolerates it. Turned over, Cin would put its 30 fF on `gi` instead of the
50 Ω side, and Ct would put it on the tank.

The model gives the effect of a part that is 10 % off its value, or of inductors with another Q,
on the high-gain figures at tt. Lg mostly moves S11, Ls moves S21 and S11, and the tank at tt
peaks above the band, so a smaller Ld costs more gain than a larger one gains.

| Part | Change | S21 (dB) | S11 (dB) | NF (dB) |
|---|---|---|---|---|
| all at design values | | 15.84 | -18.56 | 2.71 |
| Lg | -10% | -0.02 | +4.11 | -0.08 |
| Lg | +10% | -0.04 | -5.60 | +0.11 |
| Ls | -10% | +0.37 | -1.42 | -0.04 |
| Ls | +10% | -0.36 | +1.70 | +0.04 |
| Ld | -10% | -1.80 | +0.00 | +0.03 |
| Ld | +10% | +0.50 | +0.00 | -0.01 |
| Cin | -10% | -0.01 | +0.91 | -0.00 |
| Cin | +10% | +0.01 | -0.82 | +0.00 |
| Cout | -10% | -0.04 | +0.00 | +0.00 |
| Cout | +10% | +0.03 | +0.00 | -0.00 |
| every inductor | Q = 6 | -1.57 | +1.52 | +0.35 |
| every inductor | Q = 10 | +1.05 | -0.99 | -0.22 |

Model at tt with the block runs of `signoff run signoff/lna.toml, .ci/run on a clean clone of 52102d6`; typed by `lna/datasheet.py`. The changes are given against the first line.

### 7.2 Pad and ESD protection at `rfin`

`rfin` is meant to be reached through a chip pad, and the match and every figure of this datasheet
assume the pad below in front of it, placed by every testbench (`benches/rfin_pad.sp`). The ESD
pair belongs to the chip's pad cell, not to the IP, and is not drawn in either block, because
Magic does not extract the kit's ESD diodes.

| Part | Connection | Capacitance at `rfin` |
|---|---|---|
| `diodevdd_2kv` (kit, `sg13g2_esd.lib`) | `rfin` to `vdd` | 30 fF at 0 V, about 22 fF at 1.2 V reverse |
| `diodevss_2kv` (kit, `sg13g2_esd.lib`) | `vss` to `rfin` | 33 fF at 0 V, the pad's DC level |
| 80 µm × 80 µm TopMetal2 pad | `rfin` to the substrate | 30.7 fF (20.7 fF of area and 10.0 fF of edge, by the coefficients of the kit's Magic extraction rules) |

The pad and the pair read 82.3, 85.4 and 87.8 fF at −40, 27 and 85 °C with 1.2 V on `vdd` (AC
run of `benches/rfin_pad.sp` at 2.44 GHz), about 770 Ω beside the 50 Ω source. With the pad put
in front of the extracted core (`signoff sim` of `sp_hg`, `sp_lg`, `sp_vlg`, `noise_hg` and `step`
at the four corners, the RF block still on its schematic), S21 moved by 0.04 dB or less, the
high-gain noise figure by 0.01 dB and the step by 0.04 dB or less against the CI run of the same
circuits without the pad (commit 52102d6). S11 moved by −1.5 to +3.1 dB, and its worst figure
became −13.4 dB (third range, ff_cold) against a limit of −7 dB, so Lg and Cin were not retuned.
The model gives the effect of another pad in section 7.1. The pair passes nanoamperes at 0.5 V and does
not limit large inputs. M1's gate does: the input network swings its gate by about twice the
pad's amplitude, so the highest input is the level at which M1's peak gate voltage reaches the
1.32 V of the supply rating, given in section 7.6.

### 7.3 Reference current

`iref` takes 50 µA into a diode-connected NMOS. The bias copies it to 125 µA into a replica of
three M1 fingers, which sets M1's 60 fingers at about 2.5 mA (2.20 to 2.73 mA over the corners,
`tran`), and to 100 µA into a replica of one M5 finger, which sets the 35-finger sink at 3.5 mA.
Both scale with `iref`. How the figures move with the reference current was not run. The
reference must be turned off together with `en` (section 2).

### 7.4 Supply and decoupling

The core decouples its own supply (section 5.4), so a bond wire and pad of about 1 nH and 0.2 Ω
in front of `vdd` cost 0.13 dB of S21 or less. No MOS capacitor is used on `vdd`, because the gate
leakage of sg13_lv oxide would spend the power-down budget. The cascode gates and the steering
gates are filtered from `vdd` on chip with 20 ns time constants. In the low-gain range, 10 mV of
ripple at 10 MHz on `vdd` modulates the gain by 0.107 dB and its phase by 0.055 degrees
(sidebands at −44 dBc), against a floor of −94 dBc without ripple (`make ripple`, bench
`ripple_lg`, transient at tt, extracted core, run before the dump node, the bank, the RF block and the pad were added).

The IP comes up with either the reference or the supply first. With the reference turned on
after `vdd` (`make powerup`, tt), the high-gain gain, the step and the power agree with the
reference-first run within 0.01 dB and 0.01 mW.

### 7.5 Range pins

`lg` and `lg2` are static CMOS inputs that drive small NOR gates and inverters on a filtered
supply. M1's current moves by −0.06 to +0.68 % between high and low gain (`core_shift_pct`,
`tran`), so its match and noise stay where they are. `tran` switches `lg` at 525 ns and reads the
low-gain gain from 740 ns, 215 ns later, where the step rows hold at every corner. The switch to
the third range and back settles in 223 ns or less (section 5.2), so a receiver should allow about
250 ns after it changes the range.

### 7.6 Output and large signals

`rfout` is DC-blocked by Cout and drives 50 Ω. The follower's sink of 3.5 mA bounds the negative
swing into 50 Ω at about 175 mV, which is −5.1 dBm of output, and this sets the compression of the
high-gain and low-gain ranges. A blocker 80 MHz above the wanted signal desensitises the IP by
1 dB at a level 2.7 to 2.9 dB below the input P1dB of the same range (transistor points of
section 4.2).

### 7.7 Receiver noise figure

The stage after the IP adds its noise divided by the IP's gain. The table below gives the noise
figure of the IP followed by a stage of 6, 10 or 14 dB of noise figure at tt, with S21 taken as
the available gain. In the high-gain range a following stage of 10 dB adds about 0.5 dB. In the
low-gain range the IP's own 7.5 dB sets most of the receiver's noise figure, and the following
stage adds 0.6 to 3.5 dB, which is the price of the range's 10 dB of input headroom.

| Range | S21 (dB) | NF (dB) | after a 6 dB stage | after a 10 dB stage | after a 14 dB stage |
|---|---|---|---|---|---|
| high gain | 15.73 | 2.54 | 2.73 | 3.08 | 3.87 |
| low gain | 5.41 | 7.47 | 8.09 | 9.12 | 10.98 |

S21 at 2.44 GHz and NF (worst in band) of `lna_top` on transistors at tt, bench model of `signoff run signoff/lna.toml, .ci/run on a clean clone of 52102d6`; receiver NF by Friis, typed by `lna/datasheet.py`.

## 8. Views

The IP is delivered in the views below, each built from the project's sources by the command
given. The GDS and LEF files are built, never committed.

| View | Files | Built by |
|---|---|---|
| SPICE | `ip/lna_top.sp` with the subcircuits it includes, one block a file; the pad for simulation in `benches/rfin_pad.sp` | written by hand |
| GDS | `build/gds/lna_core.gds`, `build/gds/lna_rf.gds` | `make gds` (`layout/core.py`, `layout/rf.py`, the kit's PCells through KLayout) |
| LEF | `build/gds/lna_core.lef`, `build/gds/lna_rf.lef` | `make gds` (`layout/lef.py`, from each GDS) |
| Extracted netlist | `build/signoff/core/netlists/`, `build/signoff/rf/netlists/` | `signoff run` of `signoff/core.toml` and `signoff/rf.toml` (Magic, wiring capacitance) |
| Touchstone | `sp_wide.s2p` (0.1 to 10 GHz) and `sp_band.s2p` (2.40 to 2.48 GHz) of each range and corner, in `build/signoff/lna/spec/sp_hg/`, `sp_lg/` and `sp_vlg/` | `signoff run signoff/lna.toml` (both blocks extracted, the pad in front of `rfin`, 50 Ω ports) |
| Model | `lna/model.py` with the fitted parameters of each corner in `build/signoff/lna/spec/model/CORNER/model_parameters.json` | `signoff run signoff/lna.toml` (benches `model` and `model_vlg`) |

Each LEF abstract gives the block's outline as its size, each port as a PIN on the rectangle of
metal under its label, and an obstruction over the whole outline on every routing layer from
Metal1 to TopMetal2. A router must not cross either block on any metal. Over the RF block in
particular, a TopMetal2 wire across Cin's top plate would couple into `gi`, ahead of M1's gate.
The ports of `lna_core` lie inside its outline, under the obstruction, so the integrator joins
them by drawn wiring rather than by the router.

## 9. Verification

### 9.1 Sign-off

Two configurations are signed off by `signoff run`, and CI (`.ci/run`) runs both on every
landing. Their verdicts in the CI run of this datasheet (a clean clone of 52102d6, 724 s on
8 cores) are given below.

| Configuration | Kind | What it judges | Verdict |
|---|---|---|---|
| `signoff/lna.toml` | models | every row of sections 4 and 5 on `lna_top` with the extracted core, at the four corners; the steps over 30 fixed-seed mismatch samples at tt; the model; five planted circuit faults | SIGNOFF OPEN, because the planted fault `rd_pulldown_missing` is a listed miss (section 9.3) |
| `signoff/core.toml` | analog | DRC, LVS and extraction of `lna_core`, its row `core_hg_s21` at the four corners, and the planted layout fault | SIGNOFF PASS |

### 9.2 Crossings

`make crossings` ran `sp_hg`, `sp_lg`, `step`, `noise_hg`, `tran`, `powerdown`, `step_vlg` and
`supply` once on the extracted core at five crossings of the ranges (slow devices with fast
passives at both temperatures, fast devices with slow passives when cold, fast devices at both
supplies when hot). Every row that these benches judge is met at every crossing. The lowest
high-gain S21 is 13.6 dB (ss_hot with fast passives), the highest off current 0.56 µA and the
lowest headroom of M3 0.40 V (both fast and hot). The table is `doc/crossings.rst`.

### 9.3 Planted faults

Each fault below is a patch that `signoff run` applies to a copy of the project. It must fail its
check, and in the run of this datasheet each one does but `rd_pulldown_missing`, which is a
listed miss in `signoff/pending`.

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/tank_to_ground.patch` | Ld returned to vss inside `lc_load` | `hg_s21` |
| `tests/faults/ls_digits_swapped.patch` | Ls typed as 3.17 nH in `lna_top` | `model_agreement` (3.4 to 3.9 dB over the corners) |
| `tests/faults/lg_digits_swapped.patch` | Lg typed as 2.5 nH in `lna_top` | `hg_s11` (−6.47 dB at ff_cold); `model_agreement` misses it (`doc/failures.rst`) |
| `tests/faults/rc_switch_tied_on.patch` | the switch at the top of Rc with its gate on vss | `pd_current` (79 to 131 µA) |
| `tests/faults/rd_pulldown_missing.patch` | the pull-down on rd left out | missed: `pd_current` reads 50.0 nA at tt, under its 1 µA limit |
| `tests/faults/vdd_riser_on_vss.patch` | the riser of the buffer's vdd bus joined to the vss track in the layout | LVS of `signoff/core.toml` |
| `tests/faults/cin_turned_over.patch` | Cin drawn turned over in `lna_rf`, its top plate on `rfin` and its bottom plate on `gi` | LVS of `signoff/rf.toml` |

### 9.4 Own rule figures

`layout/rules.py` measures two rules of the specification on both built GDS files (`make rules`,
run in CI). In the core, the largest distance from N+ outside an NWell to a substrate tie is
12.85 µm (LU.b, at most 20 µm). The smallest margin beside a wide line is 0.06 µm on Metal2 to
Metal4 (0.300 µm against 0.24 µm), and Metal1 and Metal5 keep 0.11 and 0.10 µm. The RF block has
no N+ area, and its wide Metal5 lines keep 1.06 µm of margin.

### 9.5 What was not run

- Density and antenna rules of the drawn blocks.
- The RF block's row `rf_hg_s21` with the core extracted too: `signoff/rf.toml` holds the core on
  its schematic, as its locked row says, and `signoff/lna.toml` judges every row with both
  blocks extracted.
- ESD stress itself: the pad's diodes enter only as small-signal loads and as the large-signal
  path of section 7.6.
- The large-signal points only at tt.
- The supply ripple and the supply-first power-up only at tt, and the ripple only before the
  dump node, the bank, the RF block and the pad were added.
- Noise in the time domain: ngspice has no periodic noise analysis, so every noise figure comes
  from `.noise`.
- The replica node on the extracted core (the probe is not renamed there; `signoff/pending`,
  `rx_extracted`). Operating points of the schematic stand in.
- The dependence on the reference current, and on the inductors' own parasitic capacitance.
- Gate-induced noise of M1 as a term of the model.
