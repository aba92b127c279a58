# ==========================================================================
# test_linearity.py    known-answer tests of lna/linearity.py
# ==========================================================================
import csv
import math

import numpy
import pytest

from lna import linearity
from lna.measure import MeasureError

WANTED = 2.44e9
BLOCKER = 2.52e9
START, STOP = 20e-9, 70e-9


def db(ratio):
    return 20 * math.log10(ratio)


def transient(gain_db, wanted_dbm, blocker_dbm=None, blocker_gain_db=10.0, stop=70e-9, step=1e-12):
    """Source EMF and load voltage of an amplifier of known gain, sampled unevenly."""
    time = numpy.arange(0, stop + step, step)
    time[1:-1] += 0.3 * step * numpy.sin(numpy.arange(1, len(time) - 1))
    wanted = linearity.emf_amplitude(wanted_dbm)
    emf = wanted * numpy.sin(2 * numpy.pi * WANTED * time)
    out = (10 ** (gain_db / 20) * wanted / 2 * numpy.cos(2 * numpy.pi * WANTED * time + 0.6)
           + 0.2 * wanted * numpy.cos(2 * numpy.pi * 2 * WANTED * time)
           + 0.45)
    if blocker_dbm is not None:
        blocker = linearity.emf_amplitude(blocker_dbm)
        emf = emf + blocker * numpy.sin(2 * numpy.pi * BLOCKER * time + 1.3)
        out = out + 10 ** (blocker_gain_db / 20) * blocker / 2 * numpy.sin(2 * numpy.pi * BLOCKER * time - 0.9)
    return time, out, emf


def write_table(path, time, out, emf):
    with open(path, "w") as stream:
        stream.write(" time            v(rfout)        v(emf)\n")
        for row in zip(time, out, emf):
            stream.write(" " + "  ".join(f"{value:.12e}" for value in row) + "\n")


def write_run(folder, low_gain, parameters, figures, third=0):
    folder.mkdir(parents=True)
    lines = [f"low_gain = {low_gain}", f"third = {third}"] + [f"{name} = {value}" for name, value in parameters.items()]
    (folder / "run.log").write_text("\n".join(["Circuit: * run at tt", *lines, "No. of Data Rows : 14012"]) + "\n")
    (folder / "post.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))


CURVES = {
    "compress_hg":  ("compress", 0, 0, "tone_dbm",    "wanted_in_dbm",  [-30, -22, -18]),
    "compress_lg":  ("compress", 1, 0, "tone_dbm",    "wanted_in_dbm",  [-20, -12, -8]),
    "compress_vlg": ("compress", 0, 1, "tone_dbm",    "wanted_in_dbm",  [-10, -2, 2]),
    "desense_hg":   ("desense",  0, 0, "blocker_dbm", "blocker_in_dbm", [-30, -24, -20]),
    "desense_lg":   ("desense",  1, 0, "blocker_dbm", "blocker_in_dbm", [-20, -14, -10]),
    "desense_vlg":  ("desense",  0, 1, "blocker_dbm", "blocker_in_dbm", [-10, -4, 0]),
}


def write_runs(root, skip=()):
    """Six sim folders as make linearity leaves them, the gain falling 0.1 dB a dB of level."""
    folders = []
    for name, (bench, low_gain, third, parameter, readback, levels) in CURVES.items():
        folders.append(root / name)
        for level in levels:
            if (name, level) in skip:
                continue
            gain = 16.0 - 10 * low_gain - 20 * third - 0.1 * (level - levels[0])
            figures = {"gain_db": gain, readback: level + 0.002}
            write_run(root / name / "spec" / bench / f"tt_low_gain_{low_gain}.0_third_{third}.0_{parameter}_{level}.0",
                      low_gain, {parameter: level}, figures, third)
    return folders


# one transient

def test_emf_of_minus_thirty_dbm():
    # 1 uW into 50 ohm is 10 mV peak, so 20 mV of EMF
    assert linearity.emf_amplitude(-30) == pytest.approx(0.02, rel=1e-9)
    assert linearity.available_dbm(0.02) == pytest.approx(-30, abs=1e-9)


def test_known_gain_of_one_tone():
    time, out, emf = transient(15.0, -22)
    figures = linearity.tone_figures(time, out, emf, WANTED, None, START, STOP)
    assert figures["gain_db"] == pytest.approx(15.0, abs=0.01)
    assert figures["wanted_in_dbm"] == pytest.approx(-22, abs=0.01)
    assert figures["wanted_out_dbm"] == pytest.approx(-7, abs=0.01)
    assert "blocker_in_dbm" not in figures


def test_known_gain_beside_a_blocker():
    # the blocker is 30 dB above the wanted tone and must not leak into its reading
    time, out, emf = transient(12.5, -50, blocker_dbm=-20)
    figures = linearity.tone_figures(time, out, emf, WANTED, BLOCKER, START, STOP)
    assert figures["gain_db"] == pytest.approx(12.5, abs=0.01)
    assert figures["wanted_in_dbm"] == pytest.approx(-50, abs=0.01)
    assert figures["blocker_in_dbm"] == pytest.approx(-20, abs=0.01)
    assert figures["blocker_out_dbm"] == pytest.approx(-10, abs=0.01)


def test_command_line_prints_figures(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "desense.txt", *transient(6.0, -40, blocker_dbm=-14))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.main(["gain", "desense.txt", "--wanted", "2.44e9", "--blocker", "2.52e9",
                           "--start", "20e-9", "--stop", "70e-9"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["gain_db"]) == pytest.approx(6.0, abs=0.01)
    assert float(lines["blocker_in_dbm"]) == pytest.approx(-14, abs=0.01)


# windows

def test_window_must_hold_whole_periods():
    time, out, emf = transient(15.0, -30)
    with pytest.raises(MeasureError, match="periods"):
        linearity.tone_figures(time, out, emf, WANTED, None, START, 69e-9)


def test_window_must_hold_whole_periods_of_the_blocker():
    # 100 periods of 2.44 GHz are 103.28 periods of 2.52 GHz, where the blocker leaks into the wanted tone
    stop = START + 100 / WANTED
    time, out, emf = transient(15.0, -50, blocker_dbm=-30)
    with pytest.raises(MeasureError, match="periods of 2.52e"):
        linearity.tone_figures(time, out, emf, WANTED, BLOCKER, START, stop)


def test_window_outside_run():
    time, out, emf = transient(15.0, -30, stop=60e-9)
    with pytest.raises(MeasureError, match="covers"):
        linearity.tone_figures(time, out, emf, WANTED, None, START, STOP)


# missing and garbled input

def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.main(["gain", "compress.txt", "--wanted", "2.44e9", "--start", "20e-9", "--stop", "70e-9"]) == 2
    output = capsys.readouterr()
    assert "no file" in output.err
    assert " = " not in output.out


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:5] + [" 2.0e-11  not-a-number  0.0"] + lines[5:], "not a line of numbers"),
    (lambda lines: lines[:5] + [" 2.0e-11  0.0"] + lines[5:], "columns"),
    (lambda lines: [lines[0].replace("v(emf)", "v(rfin)")] + lines[1:], "no column v"),
])
def test_garbled_table_fails(tmp_path, damage, message):
    write_table(tmp_path / "compress.txt", *transient(15.0, -30, step=5e-12))
    lines = (tmp_path / "compress.txt").read_text().splitlines()
    (tmp_path / "compress.txt").write_text("\n".join(damage(lines)) + "\n")
    with pytest.raises(MeasureError, match=message):
        linearity.gain_figures(tmp_path / "compress.txt", WANTED, None, START, STOP)


def test_silent_output_fails():
    time, _, emf = transient(15.0, -30)
    with pytest.raises(MeasureError, match="no tone"):
        linearity.tone_figures(time, numpy.full_like(time, 0.45), emf, WANTED, None, START, STOP)


# table of points

def test_eighteen_points(tmp_path):
    found = linearity.points(write_runs(tmp_path))
    assert len(found) == 18
    assert found[0] == ("compression", "high", -30, pytest.approx(16.0))
    assert found[-1] == ("desense", "third", 0, pytest.approx(-5.0))
    linearity.write_points(tmp_path / "points.csv", "make linearity", found)
    lines = (tmp_path / "points.csv").read_text().splitlines()
    assert lines[0] == "# made by make linearity: transient, extracted core and RF block with the pad at rfin, tt"
    rows = list(csv.DictReader(lines[1:]))
    assert [row["curve"] for row in rows] == ["compression"] * 9 + ["desense"] * 9
    assert rows[4] == {"curve": "compression", "range": "low", "level_dbm": "-12", "gain_db": "5.200"}


def test_missing_folder_fails(tmp_path):
    folders = write_runs(tmp_path)
    with pytest.raises(MeasureError, match="no run of"):
        linearity.points(folders + [tmp_path / "absent"])


def test_missing_curve_fails(tmp_path):
    folders = write_runs(tmp_path)
    with pytest.raises(MeasureError, match="no point of desense low"):
        linearity.points(folders[:3] + folders[3:4])


def test_run_without_post_fails(tmp_path):
    folders = write_runs(tmp_path)
    run = next((tmp_path / "desense_hg" / "spec" / "desense").iterdir())
    (run / "post.log").unlink()
    with pytest.raises(MeasureError, match="has no post.log"):
        linearity.points(folders)


def test_failed_measure_fails(tmp_path):
    folders = write_runs(tmp_path)
    run = next((tmp_path / "compress_lg" / "spec" / "compress").iterdir())
    (run / "post.log").write_text("measure error: no file compress.txt\n")
    with pytest.raises(MeasureError, match="printed no .*gain_db"):
        linearity.points(folders)


def test_empty_bench_folder_fails(tmp_path):
    folders = write_runs(tmp_path, skip=[("compress_hg", level) for level in (-30, -22, -18)])
    (tmp_path / "compress_hg" / "spec" / "compress").mkdir(parents=True)
    with pytest.raises(MeasureError, match="holds no run"):
        linearity.points(folders)


def test_level_not_reaching_the_source_fails(tmp_path):
    folders = write_runs(tmp_path)
    run = tmp_path / "compress_hg" / "spec" / "compress" / "tt_low_gain_0.0_third_0.0_tone_dbm_-22.0"
    (run / "post.log").write_text("gain_db = 16.1\nwanted_in_dbm = -30\n")
    with pytest.raises(MeasureError, match="source gave"):
        linearity.points(folders)


def test_same_point_twice_fails(tmp_path):
    folders = write_runs(tmp_path)
    with pytest.raises(MeasureError, match="more than once"):
        linearity.points(folders + folders[:1])


def test_command_writes_nothing_on_failure(tmp_path, capsys):
    folders = write_runs(tmp_path)
    target = tmp_path / "points.csv"
    assert linearity.main(["points", str(target), "make linearity", *map(str, folders[1:])]) == 2
    assert not target.exists()
    assert "no point of compression high" in capsys.readouterr().err
