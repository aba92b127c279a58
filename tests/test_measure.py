# ==========================================================================
# test_measure.py    known-answer tests of lna/measure.py
# ==========================================================================
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from lna import measure

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))
import waveforms  # noqa: E402


def db(ratio):
    return 20 * math.log10(ratio)


# two-port figures

def test_pad_delta_and_k():
    frequency, s = measure.read_touchstone(CASES / "pad_3db.s2p")
    # S21 = S12 = 0.5 + 0.5j, S11 = S22 = 0: Delta = -S12 S21 = -0.5j, K = (1 + 0.25) / (2 * 0.5)
    assert measure.delta(s) == pytest.approx([0.5] * 3, rel=1e-9)
    assert measure.rollett_k(s) == pytest.approx([1.25] * 3, rel=1e-9)
    assert measure.decibels(s[:, 1, 0]) == pytest.approx([db(math.sqrt(0.5))] * 3, rel=1e-9)


@pytest.mark.parametrize("band", ["band_worst_first.s2p", "band_worst_last.s2p"])
@pytest.mark.parametrize("wide", ["wide_unstable_first.s2p", "wide_unstable_last.s2p"])
def test_sp_worst_in_either_order(band, wide):
    figures = measure.sp_figures(CASES / wide, CASES / band)
    assert figures["s21_min_db"] == pytest.approx(db(4), abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(db(0.4), abs=1e-6)
    assert figures["s21_2g44_db"] == pytest.approx(db(5), abs=1e-6)
    # S11 = S22 = 0.9, S21 = 2, S12 = 0.1: Delta = 0.61, K = (1 - 1.62 + 0.3721) / 0.4
    assert figures["delta_max"] == pytest.approx(0.61, rel=1e-6)
    assert figures["k_min"] == pytest.approx(-0.24790 / 0.4, rel=1e-6)


@pytest.mark.parametrize("low", ["step_low_largest_first.s2p", "step_low_largest_last.s2p"])
def test_step_in_either_order(low):
    figures = measure.step_figures(CASES / "step_high.s2p", CASES / low)
    assert figures["step_min_db"] == pytest.approx(db(10 / 3.5), abs=1e-6)
    assert figures["step_max_db"] == pytest.approx(db(10 / 2.5), abs=1e-6)


def test_step_sign():
    # the step is high less low, so swapping the files turns it negative
    figures = measure.step_figures(CASES / "step_low_largest_first.s2p", CASES / "step_high.s2p")
    assert figures["step_max_db"] == pytest.approx(-db(10 / 3.5), abs=1e-6)


def test_step_needs_one_grid():
    with pytest.raises(measure.MeasureError, match="grid"):
        measure.step_figures(CASES / "step_high.s2p", CASES / "step_low_other_grid.s2p")



# supply line against ideal supply

def write_s2p(path, rows):
    lines = ["! two-port case", "# Hz S RI R 50"]
    for frequency, s11, s21, s12, s22 in rows:
        lines.append(f"{frequency:.4e}  {s11} 0  {s21} 0  {s12} 0  {s22} 0")
    path.write_text("\n".join(lines) + "\n")


def supply_case(folder, s21, grid=(2.40e9, 2.44e9, 2.48e9)):
    # s21[range][supply] lists S21 over the band; the wide file is flat and stable
    for name, cases in s21.items():
        for supply, values in cases.items():
            write_s2p(folder / f"{name}_{supply}.s2p",
                      [(frequency, 0.1, value, 0.01, 0.2) for frequency, value in zip(grid, values)])
        write_s2p(folder / f"{name}_line_wide.s2p",
                  [(frequency, 0.1, 1.0, 0.01, 0.2) for frequency in (1e8, 1e9, 1e10)])


def test_supply_shifts(tmp_path):
    supply_case(tmp_path, {
        "high":  {"ideal": [10, 10, 10], "line": [10, 9, 10]},
        "low":   {"ideal": [3, 3, 3],    "line": [3, 3, 3.3]},
        "third": {"ideal": [1, 1, 1],    "line": [1, 1, 1]},
    })
    figures = measure.supply_figures(["high", "low", "third"], lambda name: tmp_path / name)
    assert figures["high_s21_shift_db"] == pytest.approx(db(0.9), abs=1e-6)
    assert figures["low_s21_shift_db"] == pytest.approx(db(1.1), abs=1e-6)
    assert figures["third_s21_shift_db"] == pytest.approx(0, abs=1e-9)
    assert figures["s21_shift_db"] == pytest.approx(-db(0.9), abs=1e-6)
    assert figures["high_s21_line_db"] == pytest.approx(db(9), abs=1e-6)
    assert figures["high_s21_ideal_db"] == pytest.approx(db(10), abs=1e-6)
    # at 2.44 GHz the high-to-low step loses db(0.9); at 2.48 GHz the low-to-third step gains db(1.1)
    assert figures["high_low_step_shift_db"] == pytest.approx(db(0.9), abs=1e-6)
    assert figures["low_third_step_shift_db"] == pytest.approx(db(1.1), abs=1e-6)
    assert figures["step_shift_db"] == pytest.approx(-db(0.9), abs=1e-6)
    assert figures["high_low_step_ideal_db"] == pytest.approx(db(10 / 3), abs=1e-6)


def test_supply_stability_covers_band_and_wide(tmp_path):
    supply_case(tmp_path, {"high": {"ideal": [10, 10, 10], "line": [10, 10, 10]}})
    # an unstable point in the band file with the line must be seen
    write_s2p(tmp_path / "high_line.s2p",
              [(2.40e9, 0.1, 10, 0.01, 0.2), (2.44e9, 0.9, 2, 0.1, 0.9), (2.48e9, 0.1, 10, 0.01, 0.2)])
    figures = measure.supply_figures(["high"], lambda name: tmp_path / name)
    assert figures["delta_max"] == pytest.approx(0.61, rel=1e-6)
    assert figures["k_min"] == pytest.approx(-0.24790 / 0.4, rel=1e-6)
    assert "step_shift_db" not in figures


def test_supply_needs_one_grid(tmp_path):
    supply_case(tmp_path, {"high": {"ideal": [10, 10, 10], "line": [10, 10, 10]}})
    supply_case(tmp_path, {"low": {"ideal": [3, 3, 3], "line": [3, 3, 3]}}, grid=(2.40e9, 2.45e9, 2.48e9))
    with pytest.raises(measure.MeasureError, match="grid"):
        measure.supply_figures(["high", "low"], lambda name: tmp_path / name)


def test_supply_missing_case_fails(tmp_path, monkeypatch, capsys):
    supply_case(tmp_path, {"high": {"ideal": [10, 10, 10], "line": [10, 10, 10]}})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["supply", "high", "low"]) == 2
    output = capsys.readouterr()
    assert "low_ideal.s2p" in output.err
    assert " = " not in output.out


# noise figure

def test_noise_factor_of_two():
    en = math.sqrt(4 * measure.BOLTZMANN * 290 * 50)
    assert measure.noise_factor(en, 50) == pytest.approx(2, rel=1e-9)
    # the same noise voltage over a source of twice the resistance halves F - 1
    assert measure.noise_factor(en, 100) == pytest.approx(1.5, rel=1e-9)


@pytest.mark.parametrize("name", ["noise_worst_first.txt", "noise_worst_middle.txt", "noise_worst_last.txt"])
def test_noise_worst_in_any_place(name):
    figures = measure.noise_figures(CASES / name, 50)
    assert figures["nf_max_db"] == pytest.approx(10 * math.log10(3), abs=1e-3)
    assert figures["nf_min_db"] == pytest.approx(10 * math.log10(2), abs=1e-3)


def test_pad_noise_through_ngspice(tmp_path):
    """A matched 3 dB pad at 85 C reads 3.49 dB referred to 290 K, not 3.00 dB."""
    shutil.copy(CASES / "pad_noise.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "pad_noise.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120, env=dict(os.environ, HOME=str(tmp_path)))
    assert done.returncode == 0, done.stdout + done.stderr
    figures = measure.noise_figures(tmp_path / "pad_noise.txt", 50)
    assert figures["nf_max_db"] == pytest.approx(3.49, abs=0.05)


# spectra

@pytest.mark.parametrize("lower, upper", [(1e-4, 3e-4), (3e-4, 1e-4)])
def test_iip3_worse_side_in_either_order(lower, upper):
    time, signal = waveforms.two_tone(0.1, lower, upper)
    figures = measure.iip3(time, signal, -25, 2.44e9, 2.46e9, 20e-9, 70e-9)
    # -10 dBm tones over -70 dBm and -60.46 dBm products
    worse = -25 + (measure.dbm(0.1) - measure.dbm(3e-4)) / 2
    better = -25 + (measure.dbm(0.1) - measure.dbm(1e-4)) / 2
    assert figures["iip3_dbm"] == pytest.approx(worse, abs=0.01)
    assert max(figures["iip3_lower_dbm"], figures["iip3_upper_dbm"]) == pytest.approx(better, abs=0.01)
    assert figures["gain_db"] == pytest.approx(-10 + 25, abs=0.01)


def test_dbm_of_one_volt_peak():
    # 1 V peak in 50 ohm is 10 mW
    assert measure.dbm(1.0) == pytest.approx(10.0, abs=1e-9)


def test_window_must_hold_whole_periods():
    time, signal = waveforms.two_tone(0.1, 1e-4, 1e-4)
    with pytest.raises(measure.MeasureError, match="periods"):
        measure.iip3(time, signal, -25, 2.44e9, 2.46e9, 20e-9, 69e-9)


def test_window_outside_run():
    time, signal = waveforms.two_tone(0.1, 1e-4, 1e-4, stop=60e-9)
    with pytest.raises(measure.MeasureError, match="covers"):
        measure.iip3(time, signal, -25, 2.44e9, 2.46e9, 20e-9, 70e-9)


def test_tran_gain_and_step(tmp_path):
    time, signal = waveforms.range_switch(high=0.05, low=0.016)
    waveforms.write(tmp_path / "tran.txt", time, signal)
    figures = measure.tran_figures(tmp_path / "tran.txt", 2.44e9, 0.02, 380e-9, 480e-9, 100)
    assert figures["hg_gain_db"] == pytest.approx(db(0.1 / 0.02), abs=0.01)
    assert figures["lg_gain_db"] == pytest.approx(db(0.032 / 0.02), abs=0.01)
    assert figures["step_db"] == pytest.approx(db(0.05 / 0.016), abs=0.01)


# missing and garbled input

@pytest.mark.parametrize("arguments", [
    ["sp", "absent_wide.s2p", "absent_band.s2p"],
    ["step", "absent_high.s2p", "absent_low.s2p"],
    ["noise", "absent.txt"],
    ["iip3", "absent.txt", "--pin-dbm", "-25", "--f1", "2.44e9", "--f2", "2.46e9", "--start", "20e-9", "--stop", "70e-9"],
    ["tran", "absent.txt", "--f0", "2.44e9", "--emf", "0.02", "--high", "380e-9", "--low", "480e-9"],
])
def test_missing_file_fails(arguments, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(arguments) == 2
    output = capsys.readouterr()
    assert "measure error" in output.err
    assert " = " not in output.out


@pytest.mark.parametrize("name, message", [
    ("noise_garbled.txt", "not a line of numbers"),
    ("noise_wrong_column.txt", "no column inoise_spectrum"),
    ("noise_short_line.txt", "columns"),
])
def test_garbled_table_fails(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.noise_figures(CASES / name, 50)


def test_garbled_touchstone_fails():
    with pytest.raises(measure.MeasureError):
        measure.sp_figures(CASES / "wide_unstable_last.s2p", CASES / "garbled.s2p")


def test_empty_table_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.noise_figures(tmp_path / "empty.txt", 50)


def test_command_line_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert measure.main(["noise", "noise_worst_last.txt"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert any(line.startswith("nf_max_db = 4.77") for line in lines)
