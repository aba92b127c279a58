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
low-gain range M3 is turned on and takes 22/31 of the signal current away from the load, while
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

The circuits are hand-written SPICE, one block a file, in `ip/`. The inductors are lumped models
with a Q of 8 at 2.44 GHz (`ind_q8.sp`), because the kit has no inductor model. They stay outside
the drawn core with Cin, Cout and the LC load. Every other resistor and capacitor is the kit's
rppd or cap_cmim.

| File | Contents |
|---|---|
| `ip/cs_cascode.sp` | M1 as 20 single-finger rfmode=1 instances, M2, Cex |
| `ip/lc_load.sp` | Ld (4 nH), Ct, Rp |
| `ip/steer.sp` | M3 (22 fingers against 9 in M2), the range inverters on `vsth`, the gate filter |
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

RESULTS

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

CIWALL

## 5. Sizing by gm/ID

SIZING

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
