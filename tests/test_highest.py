# ==========================================================================
# test_highest.py    known-answer tests of lna/highest.py
# ==========================================================================
from pathlib import Path

import pytest

from lna import highest
from lna.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


# one run

def test_crossing_between_steps():
    levels, peaks, _ = highest.read_peaks(CASES / "highest_crossing.txt")
    # 1.30 V at +1 dBm and 1.34 V at +2 dBm, so 1.32 V halfway
    assert highest.crossing_dbm(levels, peaks) == pytest.approx(1.5, abs=1e-9)


def test_figures_printed(capsys):
    assert highest.main(["level", str(CASES / "highest_crossing.txt")]) == 0
    out = capsys.readouterr().out
    assert "highest_dbm = 1.5\n" in out
    assert "peak_lowest_v = 1.02\n" in out
    assert "lowest_dbm = -2\n" in out
    # mean 0.510 V at the lowest step, 0.502 V at +2 dBm
    assert "gate_sag_v = 0.008\n" in out


def test_crossing_on_a_step():
    levels, peaks, _ = highest.read_peaks(CASES / "highest_crossing.txt")
    peaks[3] = highest.LIMIT_V
    assert highest.crossing_dbm(levels, peaks) == pytest.approx(1.0, abs=1e-9)


def test_run_folder_from_environment(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert highest.main(["level", "highest_crossing.txt"]) == 0
    assert "highest_dbm = 1.5" in capsys.readouterr().out


@pytest.mark.parametrize("case, words", [
    ("highest_never.txt", "never reaches"),
    ("highest_garbled.txt", "cannot read"),
    ("highest_short_line.txt", "cannot read"),
    ("highest_unmeasured.txt", "not measured"),
    ("highest_above_at_start.txt", "already at the lowest step"),
    ("absent.txt", "no file"),
])
def test_bad_run_fails_without_figures(case, words, capsys):
    assert highest.main(["level", str(CASES / case)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert words in captured.err


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "peaks.txt"
    path.write_text("level peak mean\n0 1.0 0.5\n1 1.4 0.5\n")
    with pytest.raises(MeasureError, match="does not begin"):
        highest.read_peaks(path)


def test_falling_levels_fail(tmp_path):
    path = tmp_path / "peaks.txt"
    path.write_text("level_dbm peak_v mean_v\n1 1.0 0.5\n0 1.4 0.5\n")
    with pytest.raises(MeasureError, match="do not rise"):
        highest.read_peaks(path)


# table of every run

PINS = {"high": (0, 0), "low": (1, 0), "third": (0, 1)}


def write_runs(root, levels, skip=()):
    """Three sim folders as make highest leaves them, one a range."""
    runs = []
    for name, (low_gain, third) in PINS.items():
        runs.append(root / name)
        for corner in highest.CORNERS:
            if (corner, name) in skip:
                continue
            folder = root / name / "spec" / "highest" / f"{corner}_low_gain_{low_gain}.0_third_{third}.0"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(f"Circuit: * highest\nlow_gain = {low_gain}\nthird = {third}\n"
                                            "start_dbm = -10\nhold_cycles = 20\n")
            (folder / "post.log").write_text(f"highest_dbm = {levels[(corner, name)]}\n"
                                             "peak_lowest_v = 0.812\nlowest_dbm = -10\n")
    return runs


def levels_by_run(value=1.5):
    return {(corner, name): value for corner in highest.CORNERS for name in PINS}


def test_table_gives_the_lower_corner(tmp_path):
    levels = levels_by_run()
    levels[("ff_cold", "low")] = 0.74
    found = highest.results(write_runs(tmp_path, levels))
    text = highest.table(found, "make highest", "abc1234", "2026-12-24")
    assert "abc1234 (2026-12-24)" in text and "``make highest``" in text
    low = text.split("   * - low\n")[1].splitlines()
    assert [line.strip() for line in low[:3]] == ["- 1.5", "- 0.7", "- 0.7"]
    assert "0.812" in text and "-10 dBm" in text


def test_table_written(tmp_path, capsys):
    runs = write_runs(tmp_path, levels_by_run())
    rst = tmp_path / "highest.rst"
    assert highest.main(["table", str(rst), "make highest", "abc1234", "2026-12-24", *map(str, runs)]) == 0
    assert rst.read_text().startswith("=====")


def test_missing_run_fails(tmp_path, capsys):
    runs = write_runs(tmp_path, levels_by_run(), skip={("ss_hot", "third")})
    rst = tmp_path / "highest.rst"
    assert highest.main(["table", str(rst), "make highest", "abc1234", "2026-12-24", *map(str, runs)]) == 2
    assert "ss_hot third" in capsys.readouterr().err
    assert not rst.exists()


def test_run_without_level_fails(tmp_path):
    runs = write_runs(tmp_path, levels_by_run())
    folder = tmp_path / "high" / "spec" / "highest" / "ff_cold_low_gain_0.0_third_0.0"
    (folder / "post.log").write_text("measure error: the peak never reaches 1.32 V\n")
    with pytest.raises(MeasureError, match="printed no highest_dbm"):
        highest.results(runs)
