# ==========================================================================
# sizing.py    gm/ID sweep of M1 with the input match re-derived
# ==========================================================================
"""Steps M1's gm/ID, re-derives W1, Ls and Lg, simulates and scores each step.

    python3 -m lna.sizing            the whole sweep, three workers, writes lna/sizing.csv

The score is FoM = |S21| IIP3 / ((F - 1) PDC), S21 a voltage ratio at
2.44 GHz, IIP3 (high gain) and PDC in mW, F the noise factor.
"""

import csv
import math
import multiprocessing
import sys
from pathlib import Path

import numpy

from lna import gmid, measure, spice

CURRENT = 2.5e-3
F0 = 2.44e9
OMEGA = 2 * math.pi * F0
SOURCE = 50.0
CIN = 5e-12
CEX = 0.4e-12
Q = 8.0
FINGER = 5e-6
STEPS = range(6, 20, 2)
WORKERS = 3
CORRECTIONS = 2

# Moderate inversion is taken as 8 to 16 S/V, between 0.3 and 0.6 of the
# 27.7 S/V that the tt sweep reaches deep in weak inversion.
MODERATE = (8, 16)

ROWS = {"s21_db": (12.0, None), "s11_db": (None, -7.0), "nf_db": (None, 5.0), "iip3_lg_dbm": (-8.0, None)}


# --------------------------------------------------------------------------
# match equations
# --------------------------------------------------------------------------

def loss(inductance):
    return OMEGA * inductance / Q


def match(gm, ct, gate_ohms, iterations=50):
    """Lg and Ls for a 50 ohm match through Cin.

    Lg + Ls = (1/Ct + 1/Cin) / w0^2
    gm Ls / Ct = 50 ohm - (R_Lg + R_Ls + R_G)
    """
    total = (1 / ct + 1 / CIN) / OMEGA ** 2
    source = 0.0
    for _ in range(iterations):
        gate = total - source
        real = SOURCE - loss(gate) - loss(source) - gate_ohms
        source = max(real, 0.0) * ct / gm
    return total - source, source


def design(gm_id, table):
    point = gmid.at_gm_id(table, gm_id)
    width = CURRENT / point["id_w"]
    fingers = max(2, round(width / FINGER))
    gm = gm_id * CURRENT
    gate_capacitance = fingers * point["cgg_ff"] * 1e-15
    ct = gate_capacitance + CEX
    gate_ohms = point["rg_ohm"] / fingers
    lg, ls = match(gm, ct, gate_ohms)
    return {"gm_id": gm_id, "fingers": fingers, "w1_um": fingers * FINGER * 1e6, "vgs_v": point["vgs"],
            "rg_ohm": gate_ohms, "ct_ff": ct * 1e15, "lg_nh": lg * 1e9, "ls_nh": ls * 1e9}


def read_table(path):
    with open(path) as text:
        rows = [line for line in text if not line.startswith("#")]
    reader = csv.DictReader(rows)
    columns = {name: [] for name in reader.fieldnames}
    for row in reader:
        for name in columns:
            columns[name].append(float(row[name]))
    return {name: numpy.array(values) for name, values in columns.items()}


# --------------------------------------------------------------------------
# netlists of one step
# --------------------------------------------------------------------------

def cs_cascode(fingers):
    lines = [".subckt sweep_cascode g src x out vcas vss"]
    lines += [f"XM1_{k:03d} x g src vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1" for k in range(fingers)]
    lines += ["XM2 out vcas x vss sg13_lv_nmos w=45u l=0.13u ng=9",
              "XCex g src cap_cmim w=16.3u l=16.3u", ".ends"]
    return "\n".join(lines)


def circuit(step):
    """The IP with the step's M1, Lg and Ls; M1's gate is set by a source through Rb.

    The bias block still makes vcas and nb, but its g output is left on a
    node of its own, because its replica is sized for the 60 fingers of the
    design. The estimated wire loads of lna_core and lna_top are left out.
    """
    ip = spice.ROOT / "ip"
    return f"""
.include {ip}/ind_q8.sp
.include {ip}/lc_load.sp
.include {ip}/steer.sp
.include {ip}/sf_buffer.sp
.include {ip}/bias.sp
{cs_cascode(step['fingers'])}
Vdd    vdd   0     {{vdd}}
Iref   0     iref  dc 50u
Rshunt iref  0     1Meg
Vlg    lgd   0     dc {{low_gain*vdd}}
Rlg    lgd   lg    1k
XCin   rfin  gi    cap_cmim  w=57.7u  l=57.7u
XLg    gi    g     ind_q8    l={step['lg_nh']:.4f}n
XLs    sl    0     ind_q8    l={step['ls_nh']:.4f}n
Vsense src   sl    dc 0
Vb     vb    0     dc {step['vgs_v']:.4f}
XRb    vb    g     0  rppd  w=1u  l=28.6u
Xcs    g     src   x    out  vcas  0  sweep_cascode
Xsteer x     lg    vdd  0    steer
Xbuf   out   so    nb   vdd  0   sf_buffer
Xbias  iref  gunused  vcas  nb  vdd  0  bias
Xload  out   vdd   0    lc_load
XCout  so    rfout  cap_cmim  w=57.7u  l=57.7u
"""


def small_signal(step, folder, corner):
    body = circuit(step) + """
.param low_gain=0
Vp1    rfin   0  dc 0 ac 1 portnum 1 z0 50
Vp2    rfout  0  dc 0 ac 1 portnum 2 z0 50
.options sparse
.control
set wr_singlescale
set wr_vecnames
dc vb 0.2 0.9 0.002
meas dc vbias find v(vb) when i(vsense)=2.5e-3
alter vb dc=$&vbias
op
let supply_mw = -1e3*v(vdd)*i(vdd)
print supply_mw
sp lin 9 2.40G 2.48G
let Rbase = 50
wrs2p band.s2p
.endc
"""
    log = spice.run(body, folder, corner, title="small_signal")
    values = spice.values(log)
    if "vbias" not in values or "supply_mw" not in values:
        raise RuntimeError("the gate bias for 2.5 mA was not found")
    return values


def noise(step, folder, corner, vbias):
    body = circuit(step).replace(f"dc {step['vgs_v']:.4f}", f"dc {vbias:.6f}") + """
.param low_gain=0
Vsrc   s0     0      dc 0 ac 1
Rsrc   s0     rfin   50  noisy=0
Rload  rfout  0      50  noisy=0
.options sparse
.control
set wr_singlescale
set wr_vecnames
noise v(rfout) Vsrc lin 9 2.40G 2.48G
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
"""
    spice.run(body, folder, corner, title="noise")


def two_tone(step, folder, corner, vbias, low_gain, pin_dbm):
    emf = math.sqrt(8 * SOURCE * 1e-3 * 10 ** (pin_dbm / 10))
    body = circuit(step).replace(f"dc {step['vgs_v']:.4f}", f"dc {vbias:.6f}") + f"""
.param low_gain={low_gain}
V1     t1     0      dc 0 sin(0 {emf:.6g} 2.44G)
V2     t2     t1     dc 0 sin(0 {emf:.6g} 2.46G)
Rsrc   t2     rfin   50
Rload  rfout  0      50
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 2p 70n 0 2p
wrdata two_tone.txt v(rfout)
.endc
"""
    title = f"two_tone_{'lg' if low_gain else 'hg'}"
    spice.run(body, folder, corner, title=title)
    data = measure.read_table(Path(folder) / "two_tone.txt", ["time", "v(rfout)"])
    return measure.iip3(data["time"], data["v(rfout)"], pin_dbm, 2.44e9, 2.46e9, 20e-9, 70e-9)["iip3_dbm"]


def small_signal_at_centre(step, folder, corner):
    values = small_signal(step, folder, corner)
    frequency, s = measure.read_touchstone(Path(folder) / "band.s2p")
    return values, measure.at_frequency(frequency, s[:, 0, 0], F0), measure.at_frequency(frequency, s[:, 1, 0], F0)


def corrected(step, zin):
    """Re-derive Lg and Ls from the Ct and gm/Ct that the first run shows.

    The first pass takes Ct from the DC table, which leaves out the Miller
    share of Cgd and the wiring. Zin = R + wT Ls + j(w(Lg + Ls) - 1/(w Ct) - 1/(w Cin))
    gives both back, and the match equations are applied once more.
    """
    lg, ls = step["lg_nh"] * 1e-9, step["ls_nh"] * 1e-9
    gate_ohms = step["rg_ohm"]
    ct = 1 / (OMEGA * (OMEGA * (lg + ls) - 1 / (OMEGA * CIN) - zin.imag))
    omega_t = (zin.real - loss(lg) - loss(ls) - gate_ohms) / ls
    if ct <= 0 or omega_t <= 0:
        raise RuntimeError(f"Zin of {zin:.1f} ohm gives no positive Ct and gm/Ct")
    lg, ls = match(omega_t * ct, ct, gate_ohms)
    step.update({"ct_ff": ct * 1e15, "lg_nh": lg * 1e9, "ls_nh": ls * 1e9})


# --------------------------------------------------------------------------
# one step
# --------------------------------------------------------------------------

def evaluate(step):
    folder = spice.ROOT / "runs" / "sizing" / f"gmid_{step['gm_id']:02d}"
    corner = spice.CORNERS["tt"]
    result = dict(step)
    try:
        values, s11, s21 = small_signal_at_centre(step, folder, corner)
        for _ in range(CORRECTIONS):
            corrected(step, SOURCE * (1 + s11) / (1 - s11))
            values, s11, s21 = small_signal_at_centre(step, folder, corner)
        result.update(step)
        zin = SOURCE * (1 + s11) / (1 - s11)
        noise(step, folder, corner, values["vbias"])
        table = measure.read_table(folder / "noise.txt", ["frequency", "inoise_spectrum"])
        factor = float(measure.at_frequency(table["frequency"], measure.noise_factor(table["inoise_spectrum"], SOURCE), F0))
        iip3_hg = two_tone(step, folder, corner, values["vbias"], 0, -35)
        iip3_lg = two_tone(step, folder, corner, values["vbias"], 1, -25)
        result.update({
            "vbias_v": values["vbias"], "re_zin_ohm": float(zin.real), "im_zin_ohm": float(zin.imag),
            "s11_db": float(measure.decibels(s11)), "s21_db": float(measure.decibels(s21)),
            "nf_db": 10 * math.log10(factor), "iip3_hg_dbm": iip3_hg, "iip3_lg_dbm": iip3_lg,
            "pdc_mw": values["supply_mw"],
        })
        iip3_mw = 10 ** (iip3_hg / 10)
        result["fom"] = abs(s21) * iip3_mw / ((factor - 1) * values["supply_mw"])
        missed = [name for name, (low, high) in ROWS.items()
                  if low is not None and result[name] < low or high is not None and result[name] > high]
        result["status"] = "meets rows" if not missed else "misses " + " ".join(missed)
    except (RuntimeError, measure.MeasureError) as error:
        result["status"] = f"failed: {error}"
    return result


COLUMNS = ["gm_id", "fingers", "w1_um", "vgs_v", "vbias_v", "rg_ohm", "ct_ff", "lg_nh", "ls_nh", "re_zin_ohm", "im_zin_ohm",
           "s11_db", "s21_db", "nf_db", "iip3_hg_dbm", "iip3_lg_dbm", "pdc_mw", "fom", "status"]


def choose(results):
    candidates = [row for row in results if row["status"] == "meets rows" and MODERATE[0] <= row["gm_id"] <= MODERATE[1]]
    return max(candidates, key=lambda row: row["fom"]) if candidates else None


def write(results, chosen, path):
    with open(path, "w", newline="") as out:
        out.write("# generated by lna/sizing.py (make sizing), tt corner, schematic; M1 gate set through Rb from a source;"
                  " Lg and Ls re-derived twice from the simulated Zin\n")
        writer = csv.writer(out)
        writer.writerow(COLUMNS + ["chosen"])
        for row in results:
            cells = []
            for name in COLUMNS:
                value = row.get(name, "")
                cells.append(f"{value:.4g}" if isinstance(value, float) else value)
            writer.writerow(cells + ["yes" if row is chosen else ""])


def main():
    table = read_table(spice.ROOT / "doc" / "gmid_tt.csv")
    steps = [design(gm_id, table) for gm_id in STEPS]
    with multiprocessing.Pool(WORKERS) as pool:
        results = pool.map(evaluate, steps)
    chosen = choose(results)
    path = spice.ROOT / "lna" / "sizing.csv"
    write(results, chosen, path)
    for row in results:
        print(f"gm/ID {row['gm_id']:2d}: {row['status']}, FoM {row.get('fom', float('nan')):.3g}")
    print(f"chosen: gm/ID {chosen['gm_id']}" if chosen else "no step meets the rows in moderate inversion")
    print(f"wrote {path}")
    return 0 if chosen else 1


if __name__ == "__main__":
    sys.exit(main())
