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
holds its gain behind a bond wire on `vdd`.

Features:

- 14.37 to 16.22 dB of S21 in high gain, a 9.9 to 10.3 dB step to low gain and a 9.5 to 9.7 dB
  step on to the third range over the corners, with the inductors' Q from 6.8 to 10 over
  temperature
- noise figure 1.80 to 3.36 dB in high gain
- S11 below −13.3 dB in every range at the four corners of section 3, unconditionally stable from
  0.1 to 10 GHz with `vss` joined to the chip's ground with no series inductance (section 5.4)
- IIP3 of −8.8 dBm or better in high gain at tt, ss_hot and ff_cold (−11.0 dBm at ss_cold), −1.0 dBm
  or better in low gain and +4.9 dBm or better in the third range
- 7.44 mW at 1.2 V (tt); 29 to 53 nA with `en` low at the four corners of section 3 and up to
  0.56 µA on fast devices at 85 °C (section 5.1), M1's gate held at vss
- within 0.5 dB of its gain 277 ns or less after `en` rises
- S21 within 0.14 dB and both steps within 0.02 dB behind a supply line of 1 nH and 0.2 Ω in `vdd`
- 1.08 to 1.32 V, −40 to 85 °C, three static pins (`en`, `lg`, `lg2`)
- two drawn blocks, the core (307.9 µm × 444.4 µm) and the RF block with Cin, Cout and the
  tank's Ct and Rp (143.5 µm × 63.2 µm), each with a LEF abstract whose pins touch the outline; the inductors are lumped
- matched with the chip's pad and 2 kV ESD pair in front of `rfin` (85 fF)
- M1's peak gate voltage reaches 1.32 V at +1.2 dBm of input in high gain, +2.8 dBm in low gain
  and +2 dBm in the third range, which is not a rating for the IP (section 7.6)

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
| `vss` | supply | ground and substrate, joined to the chip's ground with no series inductance; a bond wire in `vss` fails (section 5.4) |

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
mismatch rows). Every figure comes from `lna_top` with both drawn blocks, the core and the RF
block, extracted by Magic (wiring capacitance) inside the schematic's inductors and line loads,
and with the chip's pad of section 7.2 in front of `rfin`. The run is `signoff run
signoff/lna.toml` as `.ci/run` ran it on a clean clone of commit 6d36369 on 2026-12-25, with the
inductors' loss at each corner's temperature. Every row is met, and the stretch row on the
high-gain IIP3 is missed at ss_cold; a stretch row gates nothing.

| Row | Min | Typ (tt) | Max | Limit | Unit | Netlist |
|---|---|---|---|---|---|---|
| hg_s21 | 14.37 | 15.19 | 16.22 | >= 12 | dB | extracted |
| step_min | 9.94 | 10.16 | 10.28 | >= 8 | dB | extracted |
| step_max | 10.10 | 10.28 | 10.32 | <= 12 | dB | extracted |
| step_min_mismatch | 10.00 |  | 10.27 | >= 8 | dB | extracted |
| step_max_mismatch | 10.12 |  | 10.39 | <= 12 | dB | extracted |
| hg_nf | 1.80 | 2.57 | 3.36 | <= 5 | dB | extracted |
| lg_iip3 | -0.96 | 2.72 | 3.29 | >= -8 | dBm | extracted |
| hg_s11 | -26.82 | -19.07 | -15.48 | <= -7 | dB | extracted |
| lg_s11 | -20.87 | -15.83 | -13.52 | <= -7 | dB | extracted |
| hg_k | 20.91 | 21.68 | 26.20 | >= 1 |  | extracted |
| hg_delta | 0.96 | 0.97 | 0.97 | <= 1 |  | extracted |
| lg_k | 118.06 | 123.33 | 142.50 | >= 1 |  | extracted |
| lg_delta | 0.96 | 0.97 | 0.97 | <= 1 |  | extracted |
| power | 7.44 | 7.44 | 7.44 | <= 12 | mW | extracted |
| function_tt | 15.35 | 15.35 | 15.35 | >= 12 | dB | extracted |
| function | 14.30 | 15.35 | 16.12 | >= 12 | dB | extracted |
| function_step_tt | 10.13 | 10.13 | 10.13 | >= 8 and <= 12 | dB | extracted |
| function_step | 9.86 | 10.13 | 10.24 | >= 8 and <= 12 | dB | extracted |
| model_agreement | 0.15 | 0.17 | 0.20 | <= 1 | dB | extracted |
| hg_nf_stretch (stretch) | 2.57 | 2.57 | 2.57 | <= 3.5 | dB | extracted |
| hg_iip3_stretch (stretch) | -11.01 | -8.69 | -8.05 | >= -10 | dBm | extracted |

Run: `signoff run signoff/lna.toml, .ci/run on a clean clone of 6d36369`; typed by `lna/datasheet.py` from its `spec/values.csv`.

The project's own rows of the modes, the third range and the supply follow, from the same run.

| Row | Min | Typ (tt) | Max | Limit | Unit | Netlist |
|---|---|---|---|---|---|---|
| wake_time | 184.43 | 225.41 | 276.64 | <= 1000 | ns | extracted |
| mode_x_min | 0.27 | 0.44 | 0.55 | >= 0.2 | V | extracted |
| vlg_model_agreement | 0.16 | 0.22 | 0.23 | <= 1 | dB | extracted |
| vlg_iip3 | 4.91 | 4.91 | 8.62 | >= -8 | dBm | extracted |
| vlg_step_min_mismatch | 9.21 |  | 9.73 | >= 8 | dB | extracted |
| vlg_step_max_mismatch | 9.29 |  | 9.81 | <= 12 | dB | extracted |
| pd_current | 0.03 | 0.04 | 0.05 | <= 1 | uA | extracted |
| pd_gate | 0.00 | 0.00 | 0.00 | <= 0.05 | V | extracted |
| iref_max | 0.52 | 0.59 | 0.66 | <= 1.32 | V | extracted |
| supply_s21_shift | 0.03 | 0.09 | 0.15 | <= 0.3 | dB | extracted |
| supply_step_shift | 0.01 | 0.02 | 0.02 | <= 0.3 | dB | extracted |
| supply_k | 17.17 | 18.55 | 21.43 | >= 1 |  | extracted |
| supply_delta | 0.96 | 0.97 | 0.97 | <= 1 |  | extracted |
| supply_dump_headroom | 0.48 | 0.48 | 0.54 | >= 0.35 | V | extracted |
| vlg_step_min | 9.50 | 9.50 | 9.67 | >= 8 | dB | extracted |
| vlg_step_max | 9.56 | 9.58 | 9.70 | <= 12 | dB | extracted |
| vlg_s11 | -20.30 | -15.51 | -13.31 | <= -7 | dB | extracted |
| vlg_k | 444.76 | 455.55 | 533.04 | >= 1 |  | extracted |
| vlg_delta | 0.96 | 0.97 | 0.97 | <= 1 |  | extracted |

Run: `signoff run signoff/lna.toml, .ci/run on a clean clone of 6d36369`; typed by `lna/datasheet.py` from its `spec/values.csv`.

### 4.1 Model

The model of `lna/model.py` takes its parameters from DC, AC and `.noise` runs of the extracted
core and of the tank (with Ct and Rp of the extracted RF block) at each corner, and the design
values of Cin, Lg, Ls, Ld, Cout, the line loads and the chip's pad as its own inputs. Its figures
are given below beside those of the transistors. The rows `model_agreement` and
`vlg_model_agreement` hold the high-gain and third-range S21 at 2.44 GHz within 1 dB, and the
model meets them within 0.20 and 0.23 dB. S11 near the match, where a few ohms move it by many
dB, and the noise figure (0.16 to 0.20 dB high in high gain) agree less closely. The model's IIP3
is 2.1 to 2.5 dB above the two-tone benches in high gain. In low gain it is 0.4 to 1.5 dB below
them, but 1.5 dB above at ss_cold.

| Figure | Unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21, high gain, 2.44 GHz | dB | 15.59 (15.42) | 14.72 (14.52) | 16.51 (16.36) | 15.57 (15.42) |
| S21, low gain, 2.44 GHz | dB | 5.02 (5.19) | 4.33 (4.50) | 6.10 (6.27) | 4.99 (5.11) |
| S11, high gain, 2.44 GHz | dB | -16.10 (-21.70) | -18.73 (-28.42) | -20.13 (-32.16) | -14.16 (-17.02) |
| S11, low gain, 2.44 GHz | dB | -16.12 (-17.23) | -18.78 (-21.32) | -20.18 (-23.37) | -14.17 (-14.46) |
| NF, high gain, worst in band | dB | 2.76 (2.57) | 3.56 (3.36) | 2.10 (1.94) | 1.96 (1.80) |
| NF, low gain, worst in band | dB | 8.74 (7.55) | 9.99 (8.82) | 7.62 (6.48) | 7.35 (6.20) |
| IIP3, high gain | dBm | -6.59 (-8.69) | -6.51 (-8.82) | -8.56 (-11.01) | -6.18 (-8.05) |
| IIP3, low gain | dBm | 1.19 (2.72) | 1.48 (1.90) | 0.56 (-0.96) | 1.80 (3.29) |
| input P1dB, high gain | dBm | -18.74 | -18.60 | -20.43 | -17.97 |
| input P1dB, low gain | dBm | -7.81 | -8.00 | -9.87 | -7.09 |
| blocker for 1 dB desensitisation, high gain | dBm | -20.64 | -19.94 | -21.82 | -20.19 |
| blocker for 3 dB desensitisation, high gain | dBm | -16.82 | -16.04 | -18.14 | -16.54 |
| blocker for 1 dB desensitisation, low gain | dBm | -9.61 | -9.41 | -11.25 | -9.14 |
| blocker for 3 dB desensitisation, low gain | dBm | -5.80 | -6.20 | -7.83 | -5.37 |
| S21, third range, 2.44 GHz | dB | -4.57 (-4.35) | -5.27 (-5.04) | -3.63 (-3.40) | -4.70 (-4.54) |
| S11, third range, 2.44 GHz | dB | -16.14 (-16.79) | -18.81 (-20.64) | -20.22 (-22.54) | -14.18 (-14.18) |
| NF, third range, worst in band | dB | 15.58 (14.84) | 17.04 (16.36) | 14.30 (13.61) | 14.01 (13.27) |
| IIP3, third range | dBm | 3.68 (4.91) | 4.39 (6.47) | 5.17 (8.62) | 5.06 (5.19) |
| input P1dB, third range | dBm | -3.41 | -4.45 | -5.25 | beyond the sweep |
| blocker for 1 dB desensitisation, third range | dBm | -4.91 | -6.11 | -6.84 | -4.12 |
| blocker for 3 dB desensitisation, third range | dBm | -3.82 | -4.77 | -5.47 | -3.12 |

Run: `signoff run signoff/lna.toml, .ci/run on a clean clone of 6d36369`, bench model; typed by `lna/datasheet.py` from each corner's `model_figures.json` of the benches model and model_vlg. In brackets: lna_top on transistors (both blocks extracted), from the same bench, or for IIP3 from the two-tone benches `iip3_hg` and `iip3_lg` of the same run.

The noise factor of the high-gain range splits into the model's terms below. The cascode term
is the drain-side noise at 2.44 GHz less M1's own noise carried up from 200 MHz; it comes out
slightly below zero, which says that the cascode adds no noise that these runs resolve.

| Term of F - 1 | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Lg | 0.213 | 0.298 | 0.132 | 0.132 |
| gate resistance | 0.046 | 0.056 | 0.034 | 0.035 |
| M1 | 0.367 | 0.531 | 0.276 | 0.230 |
| Ls and Rb | 0.062 | 0.081 | 0.039 | 0.042 |
| cascode | -0.015 | -0.008 | -0.016 | -0.018 |
| load (Ld and Rp) | 0.177 | 0.253 | 0.128 | 0.123 |
| follower and sink | 0.025 | 0.036 | 0.015 | 0.019 |
| sum, F - 1 | 0.875 | 1.247 | 0.608 | 0.564 |

High gain at 2.44 GHz, model of the bench model of `signoff run signoff/lna.toml, .ci/run on a clean clone of 6d36369`; typed by `lna/datasheet.py`.

### 4.2 Compression and blocker desensitisation

The input 1 dB compression of each range, and the small-signal gain of each range at 2.44 GHz
against the level of a blocker at 2.52 GHz, are swept with the model at tt. Transistor-level
transients (`make linearity`, both blocks extracted with the pad at `rfin`, tt, 70 ns by gear at
5 ps, on the circuits of commit 53a7b40, which are those of section 4) are set beside the model at
the same levels below. In high gain and low gain the model is 0.5 to 2.9 dB optimistic on these
levels. In the third range it is 3.5 to 4.6 dB pessimistic, and past
0.8 V of swing on M1's gate, the end of the DC sweep of its block runs, it has no figure. The
cause of the third range's difference was not found. The transistor figures are the ones to
design with.

| Curve | Range | Level (dBm) | Transistors (dB) | Model (dB) | Model less transistors (dB) |
|---|---|---|---|---|---|
| compression | high | -30 | 15.37 | 15.56 | +0.19 |
| compression | high | -24 | 15.17 | 15.41 | +0.24 |
| compression | high | -23 | 15.10 | 15.35 | +0.26 |
| compression | high | -22 | 15.00 | 15.28 | +0.28 |
| compression | high | -21 | 14.85 | 15.16 | +0.31 |
| compression | high | -20 | 14.63 | 14.99 | +0.36 |
| compression | high | -19 | 14.30 | 14.71 | +0.41 |
| compression | high | -18 | 13.87 | 14.30 | +0.43 |
| compression | high | -17 | 13.34 | 13.77 | +0.43 |
| compression | low | -20 | 5.16 | 5.01 | -0.15 |
| compression | low | -13 | 4.94 | 4.92 | -0.03 |
| compression | low | -12 | 4.85 | 4.87 | +0.02 |
| compression | low | -11 | 4.73 | 4.79 | +0.07 |
| compression | low | -10 | 4.53 | 4.67 | +0.14 |
| compression | low | -9 | 4.24 | 4.46 | +0.22 |
| compression | low | -8 | 3.83 | 4.11 | +0.27 |
| compression | low | -7 | 3.33 | 3.63 | +0.29 |
| compression | third | -20 | -4.30 | -4.57 | -0.27 |
| compression | third | -12 | -4.20 | -4.48 | -0.28 |
| compression | third | -11 | -4.17 | -4.46 | -0.29 |
| compression | third | -10 | -4.13 | -4.44 | -0.30 |
| compression | third | -9 | -4.10 | -4.42 | -0.33 |
| compression | third | -8 | -4.05 | -4.42 | -0.37 |
| compression | third | -7 | -3.99 | -4.44 | -0.45 |
| compression | third | -6 | -3.94 | -4.50 | -0.57 |
| compression | third | -5 | -3.89 | -4.67 | -0.79 |
| compression | third | -4 | -3.86 | -5.09 | -1.23 |
| compression | third | -3 | -3.88 | -6.14 | -2.25 |
| compression | third | -2 | -3.99 | beyond the sweep | |
| compression | third | -1 | -4.23 | beyond the sweep | |
| compression | third | 0 | -4.63 | beyond the sweep | |
| compression | third | 1 | -5.20 | beyond the sweep | |
| compression | third | 2 | -5.88 | beyond the sweep | |
| compression | third | 3 | -6.62 | beyond the sweep | |
| desense | high | -27 | 15.18 | 15.44 | +0.27 |
| desense | high | -26 | 15.11 | 15.40 | +0.29 |
| desense | high | -25 | 15.02 | 15.34 | +0.32 |
| desense | high | -24 | 14.89 | 15.26 | +0.37 |
| desense | high | -23 | 14.72 | 15.14 | +0.43 |
| desense | high | -22 | 14.45 | 14.99 | +0.53 |
| desense | high | -21 | 14.04 | 14.74 | +0.70 |
| desense | high | -20 | 13.40 | 14.34 | +0.93 |
| desense | high | -19 | 12.55 | 13.77 | +1.22 |
| desense | high | -18 | 11.64 | 13.19 | +1.55 |
| desense | high | -17 | 10.83 | 12.69 | +1.86 |
| desense | high | -16 | 10.01 | 12.25 | +2.24 |
| desense | low | -16 | 4.93 | 4.95 | +0.02 |
| desense | low | -15 | 4.85 | 4.92 | +0.07 |
| desense | low | -14 | 4.74 | 4.88 | +0.14 |
| desense | low | -13 | 4.58 | 4.81 | +0.24 |
| desense | low | -12 | 4.31 | 4.71 | +0.39 |
| desense | low | -11 | 3.89 | 4.52 | +0.63 |
| desense | low | -10 | 3.27 | 4.20 | +0.93 |
| desense | low | -9 | 2.41 | 3.69 | +1.29 |
| desense | low | -8 | 1.52 | 3.12 | +1.60 |
| desense | low | -7 | 0.67 | 2.60 | +1.93 |
| desense | low | -6 | -0.17 | 2.12 | +2.29 |
| desense | third | -14 | -4.17 | -4.44 | -0.27 |
| desense | third | -13 | -4.14 | -4.42 | -0.28 |
| desense | third | -12 | -4.10 | -4.39 | -0.29 |
| desense | third | -11 | -4.06 | -4.37 | -0.31 |
| desense | third | -10 | -4.01 | -4.35 | -0.35 |
| desense | third | -9 | -3.94 | -4.36 | -0.42 |
| desense | third | -8 | -3.87 | -4.40 | -0.53 |
| desense | third | -7 | -3.79 | -4.53 | -0.73 |
| desense | third | -6 | -3.75 | -4.81 | -1.06 |
| desense | third | -5 | -3.77 | -5.49 | -1.72 |
| desense | third | -4 | -3.89 | -7.06 | -3.16 |
| desense | third | -3 | -4.21 | -11.03 | -6.82 |
| desense | third | -2 | -4.79 | -8.77 | -3.97 |
| desense | third | -1 | -5.69 | beyond the sweep | |
| desense | third | 0 | -6.75 | beyond the sweep | |
| desense | third | 1 | -7.70 | beyond the sweep | |
| desense | third | 2 | -8.58 | beyond the sweep | |
| desense | third | 3 | -9.69 | beyond the sweep | |
| desense | third | 4 | -10.79 | beyond the sweep | |

The levels at which the gain has fallen by 1 dB (and 3 dB under a blocker) follow. The transistor
figure is interpolated between the two points about it, with the lowest point of the range's
compression curve as its small-signal gain; a dash marks a drop beyond the last point. The model
has no figure where M1's gate swings past the DC sweep of its block runs (0.8 V).

| Figure | Range | Transistors (dBm) | Model (dBm) | Model less transistors (dB) |
|---|---|---|---|---|
| input P1dB | high | -19.2 | -18.7 | +0.5 |
| blocker, 1 dB | high | -21.8 | -20.6 | +1.2 |
| blocker, 3 dB | high | -18.8 | -16.8 | +2.0 |
| input P1dB | low | -8.8 | -7.8 | +1.0 |
| blocker, 1 dB | low | -11.6 | -9.6 | +2.0 |
| blocker, 3 dB | low | -8.7 | -5.8 | +2.9 |
| input P1dB | third | 1.2 | -3.4 | -4.6 |
| blocker, 1 dB | third | -1.4 | -4.9 | -3.5 |
| blocker, 3 dB | third | 0.6 | -3.8 | -4.4 |

Model: bench model of `signoff run signoff/lna.toml, .ci/run on a clean clone of 6d36369` at tt. Transistors: `make linearity` (doc/linearity_points.csv). Typed by `lna/datasheet.py`.

## 5. Modes

### 5.1 Power-down

With `en` low, an NMOS switch opens the copy into the PMOS diode, every PMOS copy is held off,
the gates of M1 and M5 and every cascode gate are held at 0 V, and the resistor that feeds vcas
is switched off at its top, so M1 and M5 are each stacked under an off device and no DC current
flows. The pull-down on the replica's node holds M1's gate at 0 V through Rb, which the row
`pd_gate` holds to 50 mV at the end of each reading below. The system turns the reference off
with `en`. The off current of vdd and `iref` together
is read by `powerdown` 4.12 to 5.12 µs after the supply ramp and after `en` falls from the on
state, because the follower goes on charging Cout in weak inversion for about a microsecond. The
larger of the two readings is the row `pd_current`.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| off current after the ramp (nA) | 40.6 | 52.6 | 28.4 | 31.1 |
| off current after `en` falls (nA) | 40.6 | 49.5 | 28.8 | 32.5 |
| M1's gate at the end of the readings, larger magnitude (µV, row `pd_gate`) | 3.4 | 3.9 | 0.9 | 2.9 |
| on current of vdd and `iref` (mA) | 6.23 | 5.71 | 5.69 | 6.83 |

Bench `powerdown` of `signoff run signoff/lna.toml` (.ci/run, clean clone of 6d36369), both blocks extracted.

The off current is worst on fast devices when hot. At the crossings of `make crossings` (on commit
9412155 with the same circuits, both blocks extracted and the pad, `doc/crossings.rst`) it is
0.53 µA at 1.08 V and 0.56 µA at 1.32 V, both at 85 °C on fast devices with typical passives.
With the rd pull-down left out (the planted fault of section 9.3), M1's gate keeps 0.47 to 0.58 V
after `en` falls, while the off current rises only to about 50 nA.

### 5.2 Wake-up and range switching

`wake` raises `en` and the reference together with a −30 dBm tone at the input and reads the gain
in windows of 25 cycles. The gain is within 0.5 dB of its settled value 184 to 277 ns after the
edge of `en` (row `wake_time`), while pb, Cr, the gate of M1 through Rb and nb charge. The same
bench then switches `lg2` from high gain to the third range and back with the tone off. The lowest
voltage on M1's drain x through both switches is 0.28 V or more (row `mode_x_min`), and the load
current settles within 1 % of the high-gain current in the times below.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| wake time to within 0.5 dB (ns) | 225 | 266 | 277 | 184 |
| high gain to the third range, settling (ns) | 182 | 216 | 223 | 152 |
| third range to high gain, settling (ns) | 155 | 196 | 194 | 120 |
| lowest x through both switches (V) | 0.44 | 0.32 | 0.28 | 0.55 |

Bench `wake` of `signoff run signoff/lna.toml` (.ci/run, clean clone of 6d36369), both blocks extracted.

The gain of each window and x through the switches at tt are drawn below.

![wake-up](wake.png)

### 5.3 Third range

In the third range 29 of the 32 conducting fingers dump into vdump, and three feed the tank. Its
figures from the same run are given below. The pair of seven turns over about 60 to 80 ns after
the pair of 22, so that ten fingers conduct through every crossing of the ranges.

| Figure | Min | Typ (tt) | Max | Unit |
|---|---|---|---|---|
| step from low gain, across the band (`vlg_step_min`, `vlg_step_max`) | 9.50 | 9.50 to 9.58 | 9.70 | dB |
| step from low gain, 30 mismatch samples at tt | 9.21 | | 9.81 | dB |
| S11, highest across the band (`vlg_s11`) | −20.30 | −15.51 | −13.31 | dB |
| IIP3, two tones at −25 dBm (`vlg_iip3`) | 4.91 | 4.91 | 8.62 | dBm |
| Rollett K, lowest from 0.1 to 10 GHz (`vlg_k`) | 445 | 456 | 533 | |
| S21 at 2.44 GHz, `lna_top` on transistors (bench `model_vlg`) | −5.04 | −4.35 | −3.40 | dB |
| NF, worst in band (bench `model_vlg`) | 13.27 | 14.84 | 16.36 | dB |

Benches `step_vlg`, `sp_vlg`, `iip3_vlg` and `model_vlg` of `signoff run signoff/lna.toml` (.ci/run, clean clone of 6d36369), both blocks extracted.

### 5.4 Supply line

The tank, M4 and the cascode return their RF current through vdd. M3 and M3a dump into their own
node vdump, which is fed from vdd through two sections of 30 Ω and 10 pF, and a bank of 40 pF
with a damped part of 10 pF behind 5 Ω sits where the tank's supply and M4's drains meet. `supply`
runs every range behind a supply line of 1 nH and 0.2 Ω and on an ideal supply in the same run.
The lowest S21 across the band is given below in both cases.

| Range | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| high gain, ideal and behind the line (dB) | 15.19, 15.14 | 14.37, 14.39 | 16.22, 16.25 | 15.11, 14.99 |
| low gain, ideal and behind the line (dB) | 4.91, 4.84 | 4.42, 4.39 | 6.19, 6.18 | 4.79, 4.65 |
| third range, ideal and behind the line (dB) | −4.67, −4.76 | −5.14, −5.17 | −3.49, −3.51 | −4.91, −5.06 |
| M3's drain above x, the lower of low gain and third range (V) | 0.48 | 0.49 | 0.54 | 0.48 |

Bench `supply` of `signoff run signoff/lna.toml` (.ci/run, clean clone of 6d36369), both blocks extracted.

S21 moves by 0.16 dB or less, and both steps by 0.02 dB or less, and K stays above 17 with |Δ|
below 0.98 from 0.1 to 10 GHz with the line in every range. M3's drain keeps 0.40 V above x at
every crossing (`doc/crossings.rst`).

The line belongs in `vdd` only. Every figure of this datasheet assumes `vss` joined to the chip's
ground with no series inductance, and a bond wire in `vss` fails. With 1 nH and 0.2 Ω in `vss` the
IP is not unconditionally stable (K below 1 near 0.8 GHz).

## 6. Typical curves

S21 and S11 of the three ranges at the four corners (both blocks extracted, the pad at `rfin`,
`signoff run signoff/lna.toml` of .ci/run on a clean clone of 6d36369, benches `sp_hg`, `sp_lg`
and `sp_vlg`):

![S21 and S11](s_parameters.png)

Noise figure across the band in high gain (both blocks extracted, bench `noise_hg` of the same
run, with the model of the bench `model` of that run as dashed lines). Noise comes from `.noise`
only.

![noise figure](noise_figure.png)

Compression and blocker desensitisation at tt: the model of the benches `model` and `model_vlg`
of the same run as lines, and the transistor-level transients of `make linearity` on both
extracted blocks as points.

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
inductor at a Q of 8 at 2.44 GHz and 27 °C (series loss fixed at its 2.44 GHz value, rising
3.0·10⁻³/K with temperature, so Q is about 10 at −40 °C and 6.8 at 85 °C) and the line loads of
`lna_top` (40 fF on `gi` and 30 fF on each of `g`, `src` and `out`).

| Part | Value | Loss at 2.44 GHz | Device | Where |
|---|---|---|---|---|
| Cin | 5 pF | | cap_cmim 57.7 µm × 57.7 µm, bottom plate on `rfin` | `lna_rf` |
| Lg | 5.2 nH | 9.96 Ω at 27 °C | lumped, outside the kit | beside the blocks |
| Ls | 1.37 nH | 2.63 Ω at 27 °C | lumped, outside the kit | beside the blocks |
| Ld | 4 nH | 7.66 Ω at 27 °C | lumped, outside the kit | beside the blocks |
| Ct (tank) | about 0.63 pF | | cap_cmim 20.5 µm × 20.5 µm, bottom plate on `vdd` | `lna_rf` |
| Rp (tank) | 0.49 kΩ at 27 °C (0.39 kΩ at −40 °C, 0.58 kΩ at 85 °C) | | two rsil legs of 0.5 µm × 16.8 µm in series | `lna_rf` |
| Cout | 5 pF | | cap_cmim 57.7 µm × 57.7 µm, bottom plate on `rfout` | `lna_rf` |

A cap_cmim's bottom plate carries about 30 fF to the substrate in a 5 pF capacitor, so each one
sits on the node that tolerates it. Turned over, Cin would put its 30 fF on `gi` instead of the
50 Ω side, and Ct would put it on the tank.

The model gives the effect of a part that is 10 % off its value, of inductors with another Q, or
of no pad or a pad of twice the capacitance at `rfin`, on the high-gain figures at tt. Lg mostly
moves S11, Ls moves S21 and S11, and the tank at tt peaks above the band, so a smaller Ld costs
more gain than a larger one gains.

| Part | Change | S21 (dB) | S11 (dB) | NF (dB) |
|---|---|---|---|---|
| all at design values | | 15.59 | -16.10 | 2.73 |
| Lg | -10% | -0.04 | +3.28 | -0.07 |
| Lg | +10% | -0.01 | -4.65 | +0.10 |
| Ls | -10% | +0.37 | -0.88 | -0.04 |
| Ls | +10% | -0.36 | +1.13 | +0.04 |
| Ld | -10% | -1.57 | +0.00 | +0.03 |
| Ld | +10% | +0.32 | +0.00 | -0.00 |
| Cin | -10% | -0.02 | +0.70 | +0.00 |
| Cin | +10% | +0.01 | -0.62 | -0.00 |
| Cout | -10% | -0.04 | +0.00 | +0.00 |
| Cout | +10% | +0.03 | +0.00 | -0.00 |
| every inductor | Q = 6 | -1.55 | +1.03 | +0.35 |
| every inductor | Q = 10 | +1.03 | -0.64 | -0.22 |
| pad at rfin | 0 fF | +0.04 | -1.89 | -0.00 |
| pad at rfin | 170 fF | -0.05 | +1.57 | +0.01 |

Model at tt with the block runs of `signoff run signoff/lna.toml, .ci/run on a clean clone of 6d36369`; typed by `lna/datasheet.py`. The changes are given against the first line.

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

The pad and the pair read 82.3, 85.4 and 87.8 fF at −40, 27 and 85 °C with 1.2 V on `vdd` (AC run
of `benches/rfin_pad.sp` at 2.44 GHz), about 770 Ω beside the 50 Ω source. In the run of section
4, with the pad in front of `rfin` and the RF block extracted beside the core, S21 is 0.06 to 0.09
dB lower, the high-gain noise figure 0.02 dB or less higher and the step 0.03 to 0.04 dB smaller
than in the CI run of commit 52102d6, which had neither. S11 moved by −0.3 to +5.1 dB, and its
worst figure is −12.87 dB (third range, ff_cold) against a limit of −7 dB. An Lg of 5.6 or 6.0 nH
brings the worst S11 to −14.7 or −16.4 dB, but adds 0.08 or 0.18 dB of noise figure at ss_hot, so
Lg stays at 5.2 nH (README, section 3). The model gives the effect of another pad in section 7.1.
The pair passes nanoamperes at 0.5 V. The input network swings M1's gate by about twice the pad's
amplitude, and the input at which M1's peak gate voltage reaches 1.32 V is given in section 7.6.

### 7.3 Reference current

`iref` takes 50 µA into a diode-connected NMOS. The bias copies it to 125 µA into a replica of
three M1 fingers, which sets M1's 60 fingers at about 2.5 mA (2.20 to 2.73 mA over the corners,
`tran`), and to 100 µA into a replica of one M5 finger, which sets the 35-finger sink at 3.5 mA.
Both scale with `iref`. How the figures move with the reference current was not run. The
reference must be turned off together with `en` (section 2).

### 7.4 Supply and decoupling

The core decouples its own supply (section 5.4), so a bond wire and pad of about 1 nH and 0.2 Ω in
front of `vdd` cost 0.14 dB of S21 or less. No MOS capacitor is used on `vdd`, because the gate
leakage of sg13_lv oxide would spend the power-down budget. The cascode gates and the steering
gates are filtered from `vdd` on chip with 20 ns time constants. In the low-gain range, 10 mV of
ripple at 10 MHz on `vdd` modulates the gain by 0.107 dB and its phase by 0.055 degrees (sidebands
at −44 dBc), against a floor of −94 dBc without ripple (`make ripple`, bench `ripple_lg`,
transient at tt, extracted core, run before the dump node, the bank, the RF block and the pad were
added).

The IP comes up with either the reference or the supply first. With the reference turned on
after `vdd` (`make powerup`, tt), the high-gain gain, the step and the power agree with the
reference-first run within 0.01 dB and 0.01 mW.

### 7.5 Range pins

`lg` and `lg2` are static CMOS inputs that drive small NOR gates and inverters on a filtered
supply. M1's current moves by −0.05 to +0.71 % between high and low gain (`core_shift_pct`,
`tran`), so its match and noise stay where they are. `tran` switches `lg` at 525 ns and reads the
low-gain gain from 740 ns, 215 ns later, where the step rows hold at every corner. The switch to
the third range and back settles in 223 ns or less (section 5.2), so a receiver should allow about
250 ns after it changes the range.

### 7.6 Output and large signals

`rfout` is DC-blocked by Cout and drives 50 Ω. The follower's sink of 3.5 mA bounds the negative
swing into 50 Ω at about 175 mV, which is −5.1 dBm of output, and this sets the compression of the
high-gain and low-gain ranges. A blocker 80 MHz above the wanted signal desensitises the IP by
1 dB at a level 2.6 to 2.8 dB below the input P1dB of the same range (transistor points of
section 4.2).

`make highest` raises a 2.44 GHz tone from −10 dBm in steps of 1 dB of available power, with both
blocks extracted and the pad in front of `rfin`, and reads M1's peak gate voltage over the last 10
of the 20 cycles of each step. The input at which that peak reaches 1.32 V is given below at ss_hot
and ff_cold, with the lower of the two for each range. The gate's mean level fell by 5 mV or less
over the sweep, so the short hold reads close to a steady tone.

| Range | ss_hot (dBm) | ff_cold (dBm) | Lower of the two (dBm) |
|---|---|---|---|
| high gain | +2.7 | +1.6 | +1.6 |
| low gain | +3.5 | +2.9 | +2.9 |
| third range | +3.2 | +2.5 | +2.5 |

Bench `highest` of `make highest` on commit 66bc688 (2026-12-25), both blocks extracted, the pad at `rfin`; from `doc/highest.rst`.

On the circuits of this datasheet, with the inductors' Q of 10 at −40 °C, the same bench (`make
highest` on commit 1b92c1b) reads the levels below. The run of the third range at ff_cold stopped
at +3 dBm (timestep too small) after M1's gate had peaked at 1.28 V at +2 dBm, so its figure lies
between +2 and +3 dBm.

| Range | ss_hot (dBm) | ff_cold (dBm) | Lower of the two (dBm) |
|---|---|---|---|
| high gain | +3.0 | +1.2 | +1.2 |
| low gain | +3.7 | +2.8 | +2.8 |
| third range | +3.4 | +2 to +3, not resolved | +2 |

Bench `highest` of `make highest` on commit 1b92c1b (2026-12-25), both blocks extracted, the pad at `rfin`; read from the runs' printed levels, since the failed run stopped the table of `doc/highest.rst`.

These inputs are not a rating for the IP. The cascode and steering devices (M2, M2s, M2a, M3) and
the follower M4 exceed 1.32 V between their terminals at far lower inputs, which `make highest`
does not read.

### 7.7 Receiver noise figure

The stage after the IP adds its noise divided by the IP's gain. The table below gives the noise
figure of the IP followed by a stage of 6, 10 or 14 dB of noise figure at tt, with S21 taken as
the available gain. In the high-gain range a following stage of 10 dB adds about 0.6 dB. In the
low-gain range the IP's own 7.5 dB sets most of the receiver's noise figure, and the following
stage adds 0.6 to 3.6 dB, which is the price of the range's 10 dB of input headroom.

| Range | S21 (dB) | NF (dB) | after a 6 dB stage | after a 10 dB stage | after a 14 dB stage |
|---|---|---|---|---|---|
| high gain | 15.42 | 2.57 | 2.77 | 3.15 | 3.98 |
| low gain | 5.19 | 7.55 | 8.19 | 9.25 | 11.14 |

S21 at 2.44 GHz and NF (worst in band) of `lna_top` on transistors at tt, bench model of `signoff run signoff/lna.toml, .ci/run on a clean clone of 6d36369`; receiver NF by Friis, typed by `lna/datasheet.py`.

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

Each LEF abstract gives the block's outline as its size and each port as a PIN on the metal under
its label, and every pin touches the outline. Every routing layer from Metal1 to TopMetal2 is
obstructed over the whole outline, except that each pin is cut out of the obstruction of its own
layer, grown by one routing pitch of that layer (0.42 µm on Metal3 and Metal5, 4 µm on TopMetal2)
or by the kit's space beside a line of the pin's width where that is larger (0.6 µm beside the
58.9 µm plates of `rfin` and `rfout`).
No other metal lies in a cut-out. On TopMetal1 and TopMetal2 the plates of every capacitor stay
obstructed, so a router never crosses them. Over the RF block in particular, a TopMetal2 wire
across Cin's top plate would couple into `gi`, ahead of M1's gate. The pins of both blocks are
listed below, with each pin's extent along its edge.

| Block | Pin | Edge | Metal | Width (µm) |
|---|---|---|---|---|
| `lna_core` | `g`, `out`, `so` | left | TopMetal2 | 2.0 |
| `lna_core` | `src` | left | TopMetal2 | 3.0 |
| `lna_core` | `vdd` | left | TopMetal2 | 3.0 |
| `lna_core` | `vss` | left | TopMetal2 | 4.0 |
| `lna_core` | `lg`, `lg2`, `en`, `iref` | right | Metal3 | 0.6 |
| `lna_rf` | `rfin`, `rfout` | bottom | Metal5 | 58.9 |
| `lna_rf` | `gi`, `so` | top | TopMetal2 | 6.0 |
| `lna_rf` | `out` | top | TopMetal2 | 4.0 |
| `lna_rf` | `vdd` | right | TopMetal2 | 17.5 |
| `lna_rf` | `vss` | right | TopMetal2 | 2.0 |

The supply pins are held to the kit's current density for TopMetal2, 16 mA/µm for 11 years at
105 °C (SG13G2 process specification, rev. 1.2, section 2.15). The core draws about 7.6 mA at
ff_cold, for which the 2 µm minimum width of TopMetal2 would already carry 32 mA. Each supply pin
of the core reaches its Metal5 bus through at least 2 TopVia2 (10 mA each) and 28 TopVia1
(1.4 mA each). `lna_rf` carries no DC current on its supplies beyond the few tens of µA that
Ld's drop drives through Rp.

`make route-trial` places each abstract in a die with the kit's technology LEF and routes its
signal pins to die pins with OpenROAD. Both blocks route with no violation and no pin without an
access point.

## 9. Verification

### 9.1 Sign-off

Three configurations are signed off by `signoff run`, and CI (`.ci/run`) runs all three on every
landing. Their verdicts in the CI run of this datasheet (a clean clone of 6d36369, 1001 s on
8 cores with one ngspice run of `make highest` beside it for its first 7 minutes) are given below.

| Configuration | Kind | What it judges | Verdict |
|---|---|---|---|
| `signoff/lna.toml` | models | every row of sections 4 and 5 on `lna_top` with both blocks extracted and the pad, at the four corners; the steps over 30 fixed-seed mismatch samples at tt; the model; five planted circuit faults | SIGNOFF PASS |
| `signoff/core.toml` | analog | DRC, LVS, extraction and the LEF abstract of `lna_core`, its row `core_hg_s21` at the four corners (14.46 dB or more), and the planted layout fault | SIGNOFF PASS |
| `signoff/rf.toml` | analog | DRC, LVS, extraction and the LEF abstract of `lna_rf`, its locked row `rf_hg_s21` at the four corners (14.62, 13.38, 15.24 and 14.71 dB at tt, ss_hot, ss_cold and ff_cold, the core on its schematic), and the planted layout fault | SIGNOFF PASS |

### 9.2 Crossings

`make crossings` ran `sp_hg`, `sp_lg`, `step`, `noise_hg`, `tran`, `powerdown`, `step_vlg` and
`supply` once on commit 9412155 (2026-12-25, the circuits of this datasheet), with both blocks
extracted and the pad at `rfin`, at
five crossings of the ranges (slow devices with fast
passives at both temperatures, fast devices with slow passives when cold, fast devices at both
supplies when hot). Every row that these benches judge is met at every crossing. The lowest
high-gain S21 is 13.10 dB (ss_hot with fast passives, where the rsil Rp is 14 % low), the highest
off current 0.56 µA and the lowest headroom of M3 0.40 V (both fast and hot). The table is `doc/crossings.rst`.

### 9.3 Planted faults

Each fault below is a patch that `signoff run` applies to a copy of the project. It must fail its
check, and in the run of this datasheet each one does.

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/tank_to_ground.patch` | Ld returned to vss inside `lc_load` | `hg_s21` |
| `tests/faults/ls_digits_swapped.patch` | Ls typed as 3.17 nH in `lna_top` | `model_agreement` (3.48 to 4.07 dB over the corners) |
| `tests/faults/lg_digits_swapped.patch` | Lg typed as 2.5 nH in `lna_top` | `hg_s11` (−6.04 dB at ff_cold); `model_agreement` misses it (`doc/failures.rst`) |
| `tests/faults/rc_switch_tied_on.patch` | the switch at the top of Rc with its gate on vss | `pd_current` (79 to 131 µA) |
| `tests/faults/rd_pulldown_missing.patch` | the pull-down on rd left out | `pd_gate` (0.47 to 0.58 V over the corners); `pd_current` reads only 50 nA |
| `tests/faults/vdd_riser_on_vss.patch` | the riser of the buffer's vdd bus joined to the vss track in the layout | LVS of `signoff/core.toml` |
| `tests/faults/cin_turned_over.patch` | Cin drawn turned over in `lna_rf`, its top plate on `rfin` and its bottom plate on `gi` | LVS of `signoff/rf.toml` |

### 9.4 Own rule figures

`layout/rules.py` measures two rules of the specification on both built GDS files (`make rules`,
run in CI). In the core, the largest distance from N+ outside an NWell to a substrate tie is
17.70 µm (LU.b, at most 20 µm), between the follower and the tie line of the folded sink. The smallest margin beside a wide line is 0.06 µm on Metal2 to
Metal4 (0.300 µm against 0.24 µm), and Metal1 and Metal5 keep 0.11 and 0.10 µm. The RF block has
no N+ area, and its wide Metal5 lines keep 0.36 µm of margin.

### 9.5 What was not run

- Density and antenna rules of the drawn blocks.
- The RF block's row `rf_hg_s21` with the core extracted too: `signoff/rf.toml` holds the core on
  its schematic, as its locked row says, and `signoff/lna.toml` judges every row with both
  blocks extracted.
- ESD stress itself: the pad's diodes enter only as small-signal loads and as the large-signal
  path of section 7.6.
- The large-signal points only at tt.
- The input at which M1's gate peaks at 1.32 V only at ss_hot and ff_cold, at 2.44 GHz, and with a
  hold of 20 cycles a step.
- That input in the third range at ff_cold on the circuits of this datasheet: the run stopped at
  +3 dBm (section 7.6).
- The router trial of the abstracts with their supply pins: `make route-trial` routes the signal
  pins only, because the supply pins need a power grid.
- A follower with local feedback for the high-gain IIP3 at ss_cold, which the analysis of
  `doc/failures.rst` names as the next step beyond the three attempts.
- The supply ripple and the supply-first power-up only at tt, and the ripple only before the
  dump node, the bank, the RF block and the pad were added.
- Noise in the time domain: ngspice has no periodic noise analysis, so every noise figure comes
  from `.noise`.
- The replica node on the extracted core (the probe is not renamed there; `signoff/pending`,
  `rx_extracted`). Operating points of the schematic stand in.
- The dependence on the reference current, and on the inductors' own parasitic capacitance.
- Gate-induced noise of M1 as a term of the model.
