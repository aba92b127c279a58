# lna2g4 datasheet

2.4 GHz low-noise amplifier with two gain ranges, hard IP on IHP SG13G2 (sg13_lv MOS).

## 1. Description

lna2g4 amplifies the 2.40 to 2.48 GHz band for the receiver of an industrial wireless sensor node.
An inductively degenerated common-source stage (M1) is matched to 50 Ω by Lg and Ls and loaded by
a parallel LC tank through a cascode. The cascode on M1's drain is split into a fixed group (M2)
and a switched group that feeds either the tank (M2s, high gain) or the supply (M3, low gain), so
the low-gain range takes about 10 dB of gain away while M1's bias and the input match stay where
they are. A source follower drives the 50 Ω load. A current-mirror bias, fed by a 50 µA
reference, sets M1 and the follower through replicas.

Features:

- 15.1 to 16.3 dB of S21 in high gain and a 10.3 to 10.7 dB step to low gain over the corners
- noise figure 1.9 to 3.1 dB in high gain
- S11 below −14.7 dB in both ranges, unconditionally stable from 0.1 to 10 GHz
- low-gain IIP3 of −2.0 dBm or better, 7.55 mW at 1.2 V (tt)
- 1.08 to 1.32 V, −40 to 85 °C, one static range pin
- drawn core of 138 µm × 164 µm, with the inductors and the RF capacitors outside it

The block diagram of the IP (`lna_top`) is shown below. Cin, Lg, Ls, the tank (Ld, Ct, Rp) and
Cout are outside the drawn core `lna_core`, which holds everything else.

```
 rfin -Cin- Lg -+- g --|M1|-- x -+-|M2|--- out -+- Ld || Ct || Rp --- vdd
                |  Cex |        |  (vcas)      +--|M4|-- so -Cout-- rfout
                |     src       +-|M2s|-- out           |
           Rb --+      Ls       |  (vsh)               M5 (nb)
            |          vss      +-|M3|--- vdd
          bias                     (vst)
   iref -> bias: M1 and M5 replicas, vcas filter
   lg   -> steering: two inverters on a filtered supply, vsh and vst filters
```

## 2. Ports and pin conditions

The ports of `lna_top` and their conditions are listed below.

| Port | Direction | Condition |
|---|---|---|
| `rfin` | input | 50 Ω source, DC-blocked by Cin inside the IP |
| `rfout` | output | 50 Ω load, DC-blocked by Cout inside the IP |
| `lg` | input | static CMOS level: 0 V for high gain, vdd for low gain; it drives two inverter gates only |
| `iref` | input | 50 µA sunk into a diode-connected NMOS at about one Vgs; the benches feed it with a 1 MΩ shunt |
| `vdd` | supply | 1.08 to 1.32 V |
| `vss` | supply | ground and substrate |

The ports of the drawn core `lna_core` are `g`, `src`, `out`, `so`, `lg`, `iref`, `vdd` and
`vss`, each labelled on metal in its top cell. `lna_top` joins them to Lg, Ls, the tank and Cout.

## 3. Operating conditions

The IP is specified over the conditions below. Every figure of section 4 is simulated at these
four corners, with the resistors and capacitors at their matching corners.

| Corner | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| tt | typical | 1.20 V | 27 °C | typical |
| ss_hot | slow | 1.08 V | 85 °C | worst case |
| ss_cold | slow | 1.08 V | −40 °C | worst case |
| ff_cold | fast | 1.32 V | −40 °C | best case |

## 4. Electrical characteristics

Every row of the specification is given below with its smallest, typical and largest figure
over the four corners of section 3 (and over the 30 fixed-seed mismatch samples at tt for the
mismatch rows). Every figure comes from `lna_top` with the drawn core extracted by Magic
(wiring capacitance) inside the schematic's inductors, tank, RF capacitors and line loads, run
by `signoff run --release signoff/lna.toml` on 2026-12-24 on the netlists and layout of commit
e873e0b. Its verdict was SIGNOFF PASS. The stretch row on the high-gain IIP3 is missed at
ss_cold; a stretch row gates nothing.

| Row | Min | Typ (tt) | Max | Limit | Unit | Netlist |
|---|---|---|---|---|---|---|
| hg_s21 | 15.07 | 15.46 | 16.26 | >= 12 | dB | extracted |
| step_min | 10.29 | 10.53 | 10.68 | >= 8 | dB | extracted |
| step_max | 10.46 | 10.64 | 10.70 | <= 12 | dB | extracted |
| step_min_mismatch | 10.38 |  | 10.67 | >= 8 | dB | extracted |
| step_max_mismatch | 10.48 |  | 10.78 | <= 12 | dB | extracted |
| hg_nf | 1.92 | 2.52 | 3.10 | <= 5 | dB | extracted |
| lg_iip3 | -1.99 | 1.22 | 1.23 | >= -8 | dBm | extracted |
| hg_s11 | -26.13 | -23.16 | -17.18 | <= -7 | dB | extracted |
| lg_s11 | -24.81 | -18.45 | -14.77 | <= -7 | dB | extracted |
| hg_k | 26.00 | 28.96 | 36.27 | >= 1 |  | extracted |
| hg_delta | 0.96 | 0.97 | 0.97 | <= 1 |  | extracted |
| lg_k | 231.23 | 267.28 | 312.36 | >= 1 |  | extracted |
| lg_delta | 0.96 | 0.97 | 0.97 | <= 1 |  | extracted |
| power | 7.55 | 7.55 | 7.55 | <= 12 | mW | extracted |
| function_tt | 15.68 | 15.68 | 15.68 | >= 12 | dB | extracted |
| function | 14.99 | 15.68 | 16.14 | >= 12 | dB | extracted |
| function_step_tt | 10.47 | 10.47 | 10.47 | >= 8 and <= 12 | dB | extracted |
| function_step | 10.17 | 10.47 | 10.62 | >= 8 and <= 12 | dB | extracted |
| model_agreement | 0.08 | 0.11 | 0.17 | <= 1 | dB | extracted |
| hg_nf_stretch (stretch) | 2.52 | 2.52 | 2.52 | <= 3.5 | dB | extracted |
| hg_iip3_stretch (stretch) | -11.90 | -9.64 | -9.37 | >= -10 | dBm | extracted |

Run: `signoff run --release signoff/lna.toml`; typed by `lna/datasheet.py` from its `spec/values.csv`.

### 4.1 Model

The model of `lna/model.py` takes its parameters from DC, AC and `.noise` runs of the extracted
core and of the tank at each corner, and the design values of Cin, Lg, Ls, Ld, Cout and the line
loads as its own inputs. Its figures are given below beside those of the transistors. The
row `model_agreement` holds the high-gain S21 at 2.44 GHz within 1 dB, and the model meets it
within 0.17 dB. S11 near the match, where a few ohms move it by many dB, and the noise figure
(0.19 to 0.21 dB high) agree less closely, and the model's IIP3 in high gain is 2.5 to 3.1 dB
above the two-tone benches.

| Figure | Unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21, high gain, 2.44 GHz | dB | 15.85 (15.74) | 15.37 (15.20) | 16.49 (16.38) | 16.05 (15.98) |
| S21, low gain, 2.44 GHz | dB | 4.96 (5.15) | 4.65 (4.81) | 5.80 (5.98) | 5.13 (5.28) |
| S11, high gain, 2.44 GHz | dB | -18.70 (-27.52) | -23.67 (-33.65) | -23.13 (-28.41) | -15.50 (-18.99) |
| S11, low gain, 2.44 GHz | dB | -18.71 (-20.38) | -23.69 (-30.38) | -23.13 (-26.37) | -15.50 (-15.82) |
| NF, high gain, worst in band | dB | 2.73 (2.52) | 3.31 (3.10) | 2.29 (2.10) | 2.11 (1.92) |
| NF, low gain, worst in band | dB | 8.89 (7.61) | 9.91 (8.67) | 8.00 (6.79) | 7.65 (6.38) |
| IIP3, high gain | dBm | -7.07 (-9.64) | -7.23 (-9.73) | -8.82 (-11.90) | -6.74 (-9.37) |
| IIP3, low gain | dBm | 0.98 (1.22) | 1.04 (0.73) | 0.60 (-1.99) | 1.67 (1.23) |
| input P1dB, high gain | dBm | -18.96 | -19.31 | -20.70 | -18.40 |
| input P1dB, low gain | dBm | -7.72 | -8.32 | -9.86 | -7.18 |
| blocker for 1 dB desensitisation, high gain | dBm | -20.98 | -20.74 | -22.16 | -20.84 |
| blocker for 3 dB desensitisation, high gain | dBm | -17.22 | -16.84 | -18.49 | -17.22 |
| blocker for 1 dB desensitisation, low gain | dBm | -9.62 | -9.76 | -11.30 | -9.42 |
| blocker for 3 dB desensitisation, low gain | dBm | -5.56 | -6.19 | -7.78 | -5.53 |

Run: `signoff run --release signoff/lna.toml`, bench model; typed by `lna/datasheet.py` from each corner's `model_figures.json`. In brackets: lna_top on transistors (extracted core), from the same bench, or for IIP3 from the two-tone benches `iip3_hg` and `iip3_lg` of the same run.

The noise factor of the high-gain range splits into the model's terms below. The cascode term
is the drain-side noise at 2.44 GHz less M1's own noise carried up from 200 MHz; it comes out
slightly below zero, which says that the cascode adds no noise that these runs resolve.

| Term of F - 1 | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Lg | 0.210 | 0.250 | 0.163 | 0.163 |
| gate resistance | 0.043 | 0.051 | 0.032 | 0.034 |
| M1 | 0.373 | 0.504 | 0.309 | 0.255 |
| Ls and Rb | 0.061 | 0.070 | 0.045 | 0.049 |
| cascode | -0.018 | -0.014 | -0.018 | -0.019 |
| load (Ld and Rp) | 0.164 | 0.222 | 0.127 | 0.113 |
| follower and sink | 0.029 | 0.036 | 0.020 | 0.023 |
| sum, F - 1 | 0.861 | 1.120 | 0.678 | 0.617 |

High gain at 2.44 GHz, model of the bench model of `signoff run --release signoff/lna.toml`; typed by `lna/datasheet.py`.

### 4.2 Compression and blocker desensitisation

The input 1 dB compression of each range, and the small-signal gain of each range at 2.44 GHz
against the level of a blocker at 2.52 GHz, are swept with the model at tt. Three transistor-level
transients a curve (`make linearity`, extracted core, tt, 70 ns at a 5 ps step) are set beside the
model at the same levels below. The model is 1.6 to 4.0 dB optimistic on these levels, so the
transistor figures are the ones to design with.

| Curve | Range | Level (dBm) | Transistors (dB) | Model (dB) | Model less transistors (dB) |
|---|---|---|---|---|---|
| compression | high | -30 | 15.68 | 15.80 | +0.12 |
| compression | high | -22 | 15.20 | 15.50 | +0.30 |
| compression | high | -18 | 13.77 | 14.42 | +0.65 |
| compression | low | -20 | 5.11 | 4.95 | -0.16 |
| compression | low | -12 | 4.71 | 4.83 | +0.12 |
| compression | low | -8 | 3.53 | 4.09 | +0.56 |
| desense | high | -28 | 15.50 | 15.71 | +0.21 |
| desense | high | -22 | 14.41 | 15.15 | +0.74 |
| desense | high | -18 | 11.22 | 13.22 | +2.00 |
| desense | low | -18 | 4.95 | 4.93 | -0.02 |
| desense | low | -12 | 3.99 | 4.66 | +0.66 |
| desense | low | -8 | 0.96 | 3.06 | +2.10 |

The levels at which the gain has fallen by 1 dB (and 3 dB under a blocker) follow. The transistor figure is interpolated between two of its three points, with the lowest point of the range's compression curve as its small-signal gain; a dash marks a drop beyond the last point.

| Figure | Range | Transistors (dBm) | Model (dBm) | Model less transistors (dB) |
|---|---|---|---|---|
| input P1dB | high | -20.6 | -19.0 | +1.6 |
| blocker, 1 dB | high | -23.5 | -21.0 | +2.5 |
| blocker, 3 dB | high | -19.8 | -17.2 | +2.6 |
| input P1dB | low | -10.0 | -7.7 | +2.2 |
| blocker, 1 dB | low | -12.7 | -9.6 | +3.1 |
| blocker, 3 dB | low | -9.5 | -5.6 | +4.0 |

Model: bench model of `signoff run --release signoff/lna.toml` at tt. Transistors: `make linearity` (doc/linearity_points.csv). Typed by `lna/datasheet.py`.

## 5. Typical curves

S21 and S11 of both ranges at the four corners (extracted core, `signoff run --release signoff/lna.toml`,
benches `sp_hg` and `sp_lg`):

![S21 and S11](s_parameters.png)

Noise figure across the band in high gain (extracted core, bench `noise_hg` of the same run, with
the model of the bench `model` of that run as dashed lines). Noise comes from `.noise` only.

![noise figure](noise_figure.png)

Compression and blocker desensitisation at tt: the model of the bench `model` of the same run as
lines, and the transistor-level transients of `make linearity` on the extracted core as points.

![compression and desensitisation](linearity.png)

The gm/ID curves of one 5 µm × 0.13 µm sg13_lv_nmos finger (`make tables`, ngspice DC sweeps):

![gm/ID curves](gmid.png)

The drawn core (`make layout-png`, from the GDS that `make gds` builds):

![lna_core layout](layout.png)

## 6. Application notes

### 6.1 Inductors and RF capacitors

The inductors, Cin, Cout and the tank stay outside the drawn core and are placed beside it. The
design is tuned for the values below, with every inductor at a Q of 8 at 2.44 GHz (series loss
fixed at its 2.44 GHz value) and the line loads of `lna_top` (40 fF on the input side of Lg and
30 fF on each of `g`, `src` and `out`).

| Part | Value | Loss at 2.44 GHz | Kit device |
|---|---|---|---|
| Cin | 5 pF | | cap_cmim 57.7 µm × 57.7 µm |
| Lg | 5.2 nH | 9.96 Ω | lumped, outside the kit |
| Ls | 1.37 nH | 2.63 Ω | lumped, outside the kit |
| Ld | 4 nH | 7.66 Ω | lumped, outside the kit |
| Ct (tank) | about 0.63 pF | | cap_cmim 20.5 µm × 20.5 µm |
| Rp (tank) | about 0.55 kΩ | | rppd 2 µm × 4 µm |
| Cout | 5 pF | | cap_cmim 57.7 µm × 57.7 µm |

The model gives the effect of a part that is 10 % off its value, or of inductors with another Q,
on the high-gain figures at tt. Lg mostly moves S11, Ls moves S21 and S11, and the tank at tt
peaks above the band, so a smaller Ld costs more gain than a larger one gains.

| Part | Change | S21 (dB) | S11 (dB) | NF (dB) |
|---|---|---|---|---|
| all at design values | | 15.85 | -18.70 | 2.70 |
| Lg | -10% | -0.02 | +4.20 | -0.08 |
| Lg | +10% | -0.04 | -5.86 | +0.12 |
| Ls | -10% | +0.37 | -1.39 | -0.04 |
| Ls | +10% | -0.36 | +1.71 | +0.04 |
| Ld | -10% | -1.80 | +0.00 | +0.03 |
| Ld | +10% | +0.50 | +0.00 | -0.01 |
| Cin | -10% | -0.01 | +0.93 | -0.00 |
| Cin | +10% | +0.01 | -0.84 | +0.00 |
| Cout | -10% | -0.04 | +0.00 | +0.00 |
| Cout | +10% | +0.03 | +0.00 | -0.00 |
| every inductor | Q = 6 | -1.57 | +1.53 | +0.35 |
| every inductor | Q = 10 | +1.05 | -0.99 | -0.22 |

Model at tt with the block runs of `signoff run --release signoff/lna.toml`; typed by `lna/datasheet.py`. The changes are given against the first line.

### 6.2 Reference current

`iref` takes 50 µA into a diode-connected NMOS. The bias copies it to 125 µA into a replica of
three M1 fingers, which sets M1's 60 fingers at about 2.5 mA (2.20 to 2.74 mA over the corners,
`tran`), and to 100 µA into a replica of one M5 finger, which sets the 35-finger sink at 3.5 mA.
Both scale with `iref`. How the figures move with the reference current was not run.

### 6.3 Supply and decoupling

The tank returns its RF current to `vdd`, so `vdd` must be an RF ground at 2.44 GHz where Ld and
Ct meet it. The testbenches feed the IP from an ideal source. The cascode gates and the steering
inverters are filtered from `vdd` on chip with 20 ns time constants. In the low-gain range, 10 mV
of ripple at 10 MHz on `vdd` modulates the gain by 0.107 dB and its phase by 0.055 degrees
(sidebands at −44 dBc), against a floor of −94 dBc without ripple (`make ripple`,
bench `ripple_lg`, transient at tt, extracted core).

The IP comes up with either the reference or the supply first. With the reference turned on
after `vdd` (`make powerup`, tt), the high-gain gain, the step and the power agree with the
reference-first run within 0.01 dB and 0.01 mW.

### 6.4 Range pin

`lg` is a static CMOS input, 0 V for high gain and `vdd` for low gain. It drives two small
inverters, which switch the gates of M2s and M3 through 4.5 kΩ and 4.4 pF. M1's current moves by
0.13 to 0.76 % between the ranges (`core_shift_pct`), so its match and noise stay where they
are. `tran` switches the pin at 525 ns and reads the low-gain gain from 740 ns, 215 ns later,
where the step rows hold at every corner. At ss_cold the gain was still falling by 0.3 dB in
10 ns at 95 ns after the switch, so a receiver should allow about 200 ns after it changes the
range.

### 6.5 Output and large signals

`rfout` is DC-blocked by Cout and drives 50 Ω. The follower's sink of 3.5 mA bounds the negative
swing into 50 Ω at about 175 mV, which is −5.1 dBm of output. At the input 1 dB compression of
either range the output is about −5.9 dBm (transistor points of section 4.2), so this limit sets
the compression of both ranges, and the low-gain range buys its step of input P1dB and little
more. A blocker 80 MHz above the wanted signal desensitises the IP by 1 dB at a level 2.7 to
2.9 dB below the input P1dB of the same range.

### 6.6 Receiver noise figure

The stage after the IP adds its noise divided by the IP's gain. The table below gives the noise
figure of the IP followed by a stage of 6, 10 or 14 dB of noise figure at tt, with S21 taken as
the available gain. In the high-gain range a following stage of 10 dB adds about 0.5 dB. In the
low-gain range the IP's own 7.6 dB sets most of the receiver's noise figure, and the following
stage adds 0.6 to 3.6 dB, which is the price of the range's 10 dB of input headroom.

| Range | S21 (dB) | NF (dB) | after a 6 dB stage | after a 10 dB stage | after a 14 dB stage |
|---|---|---|---|---|---|
| high gain | 15.74 | 2.52 | 2.71 | 3.07 | 3.86 |
| low gain | 5.15 | 7.61 | 8.25 | 9.31 | 11.19 |

S21 at 2.44 GHz and NF (worst in band) of `lna_top` on transistors at tt, bench model of `signoff run --release signoff/lna.toml`; receiver NF by Friis, typed by `lna/datasheet.py`.

## 7. Verification

### 7.1 Sign-off

Two configurations are signed off by `signoff run`, and CI (`.ci/run`) runs both on every
landing. Their verdicts on the netlists and layout of this datasheet are given below.

| Configuration | Kind | What it judges | Verdict |
|---|---|---|---|
| `signoff/lna.toml` | models | every row of section 4 on `lna_top` with the extracted core, at the four corners; the step over 30 fixed-seed mismatch samples at tt; the model; three planted circuit faults | SIGNOFF PASS |
| `signoff/core.toml` | analog | DRC, LVS and extraction of `lna_core`, its row `core_hg_s21` at the four corners, and the planted layout fault | SIGNOFF PASS |

### 7.2 Crossings

`make crossings` ran `sp_hg`, `sp_lg`, `step`, `noise_hg` and `tran` once on the extracted core at
four crossings of the ranges (slow devices with fast passives at both temperatures, fast devices
with slow passives when cold, fast devices at low supply when hot). Every row that these benches
judge is met at every crossing, and the lowest high-gain S21 is 13.65 dB (ss_hot, fast passives).
The table is `doc/crossings.rst`.

### 7.3 Planted faults

Each fault below is a patch that `signoff run` applies to a copy of the project. It must fail its
check, and each one does in the run of this datasheet.

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/tank_to_ground.patch` | Ld returned to vss inside `lc_load` | `hg_s21` |
| `tests/faults/ls_digits_swapped.patch` | Ls typed as 3.17 nH in `lna_top` | `model_agreement` (3.4 to 3.9 dB over the corners) |
| `tests/faults/lg_digits_swapped.patch` | Lg typed as 2.5 nH in `lna_top` | `hg_s11`; `model_agreement` misses it (`doc/failures.rst`) |
| `tests/faults/vss_on_vdd_pads.patch` | vss drops landed on the buffer's vdd pads | LVS of `signoff/core.toml` |

### 7.4 Own rule figures

`layout/rules.py` measures two rules of the specification on the built GDS (`make rules`, run in
CI). The largest distance from N+ outside an NWell to a substrate tie is 11.70 µm (LU.b, at most
20 µm). The smallest margin beside a wide line is 0.03 µm on Metal5 (0.270 µm against 0.24 µm),
and the other metals keep 0.06 µm or more.

### 7.5 What was not run

- Density and antenna rules of the drawn core.
- The large-signal points only at tt, three a curve, and the 5 ps step of those transients only
  against 2 ps at small signal (README, section 6).
- The supply ripple and the supply-first power-up only at tt.
- Noise in the time domain: ngspice has no periodic noise analysis, so every noise figure comes
  from `.noise`.
- The replica node on the extracted core (the probe is not renamed there; `signoff/pending`,
  `rx_extracted`). Operating points of the schematic stand in.
- The dependence on the reference current, and on the inductors' own parasitic capacitance.
- Gate-induced noise of M1 as a term of the model.
