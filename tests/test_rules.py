# ==========================================================================
# test_rules.py    known-answer tests of layout/rules.py
# ==========================================================================
import subprocess
import sys
from pathlib import Path

import pytest

from layout import rules

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))
import rule_gds  # noqa: E402


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "layout.rules", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


# LU.b

@pytest.mark.parametrize("distance, verdict", [(19.0, 0), (20.0, 0), (20.01, 1), (21.0, 1)])
def test_lub_distance(tmp_path, distance, verdict):
    result = run(rule_gds.lub_case(tmp_path / "lub.gds", [distance]))
    assert result.returncode == verdict, result.stdout + result.stderr
    assert figures(result.stdout)["lub_max_distance_um"] == pytest.approx(distance, abs=0.05)
    assert figures(result.stdout)["lub_margin_um"] == pytest.approx(20 - distance, abs=0.05)
    assert result.stdout.splitlines()[-1] == ("rules: PASS" if verdict == 0 else "rules: FAIL (lub)")


@pytest.mark.parametrize("distances", [[19.0, 12.0], [12.0, 19.0]])
def test_lub_worst_in_either_order(tmp_path, distances):
    cell = rules.read_cell(rule_gds.lub_case(tmp_path / "lub.gds", distances))
    lines, passed = rules.lub_figures(cell)
    assert passed
    assert figures("\n".join(lines))["lub_max_distance_um"] == pytest.approx(19.0, abs=0.05)


def test_lub_diagonal(tmp_path):
    # the far corner of the N+ area lies 9 um up and 12 um across from the tie corner
    path = rule_gds.write(tmp_path / "lub.gds", rule_gds.tie(0, 0, 1, 1) + [(rule_gds.ACTIV, (2, 2, 13, 10))])
    lines, passed = rules.lub_figures(rules.read_cell(path))
    assert passed
    assert figures("\n".join(lines))["lub_max_distance_um"] == pytest.approx(15.0, abs=0.01)


def test_lub_well_and_no_nplus(tmp_path):
    # N+ inside NWell is left out, so the cell holds no N+ area outside a well
    path = rule_gds.write(tmp_path / "well.gds", [(rule_gds.ACTIV, (0, 0, 50, 2)), (rule_gds.NWELL, (-1, -1, 51, 3))])
    result = run(path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "lub: no N+ area" in result.stdout
    assert "lub_max_distance_um =" not in result.stdout


def test_lub_no_tie_fails(tmp_path):
    result = run(rule_gds.write(tmp_path / "bare.gds", [(rule_gds.ACTIV, (0, 0, 2, 2))]))
    assert result.returncode == 1
    assert "no substrate tie" in result.stdout
    assert result.stdout.splitlines()[-1] == "rules: FAIL (lub)"


# wide-line spacing

@pytest.mark.parametrize("space, verdict", [(0.25, 0), (0.23, 1)])
def test_wide_metal2(tmp_path, space, verdict):
    result = run(rule_gds.neighbour_case(tmp_path / "wide.gds", rule_gds.METAL2, 1.0, [space]))
    assert result.returncode == verdict, result.stdout + result.stderr
    assert figures(result.stdout)["metal2_wide_space_min_um"] == pytest.approx(space, abs=1e-3)
    assert figures(result.stdout)["metal2_wide_space_margin_um"] == pytest.approx(space - 0.24, abs=1e-3)
    assert "metal3: no wide line" in result.stdout


def test_narrow_line_not_judged(tmp_path):
    result = run(rule_gds.neighbour_case(tmp_path / "narrow.gds", rule_gds.METAL2, 0.3, [0.23, 0.23]))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "metal2: no wide line" in result.stdout
    assert "metal2_wide_space_min_um" not in result.stdout


def test_short_run_not_judged(tmp_path):
    result = run(rule_gds.neighbour_case(tmp_path / "short.gds", rule_gds.METAL2, 1.0, [0.23], run=1.0))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "metal2: no neighbour within" in result.stdout


@pytest.mark.parametrize("spaces", [[0.23, 0.30], [0.30, 0.23]])
def test_wide_worst_in_either_order(tmp_path, spaces):
    cell = rules.read_cell(rule_gds.neighbour_case(tmp_path / "two.gds", rule_gds.METAL2, 1.0, spaces))
    lines, passed = rules.wide_figures(cell, "metal2")
    assert not passed
    assert figures("\n".join(lines))["metal2_wide_space_min_um"] == pytest.approx(0.23, abs=1e-3)


def test_metal1_threshold(tmp_path):
    result = run(rule_gds.neighbour_case(tmp_path / "m1.gds", rule_gds.METAL1, 0.35, [0.21]))
    assert result.returncode == 1
    assert figures(result.stdout)["metal1_wide_space_margin_um"] == pytest.approx(-0.01, abs=1e-3)


@pytest.mark.parametrize("run_um, margin", [(12.0, 0.5 - 0.6), (8.0, 0.5 - 0.24)])
def test_ten_micron_tier(tmp_path, run_um, margin):
    path = rule_gds.neighbour_case(tmp_path / "plate.gds", rule_gds.METAL3, 12.0, [0.5], run=run_um, length=20.0)
    lines, passed = rules.wide_figures(rules.read_cell(path), "metal3")
    assert passed == (margin > 0)
    assert figures("\n".join(lines))["metal3_wide_space_margin_um"] == pytest.approx(margin, abs=1e-3)


def test_topmetal2(tmp_path):
    path = rule_gds.neighbour_case(tmp_path / "tm2.gds", rule_gds.TOPMETAL2, 6.0, [4.9], run=55.0, length=60.0)
    lines, passed = rules.wide_figures(rules.read_cell(path), "topmetal2")
    assert not passed
    assert figures("\n".join(lines))["topmetal2_wide_space_min_um"] == pytest.approx(4.9, abs=1e-3)


def test_wide_line_with_hole(tmp_path):
    # a ring holds a hole, which gdstk links to the outside with a cut that must not read as a space
    ring = [(0, 0), (20, 0), (20, 20), (0, 20), (0, 2), (5, 2), (5, 15), (15, 15), (15, 5), (5, 5), (5, 2), (0, 2)]
    shapes = [(rule_gds.METAL2, ring), (rule_gds.METAL2, (7, 7, 13, 13))]
    lines, passed = rules.wide_figures(rules.read_cell(rule_gds.write(tmp_path / "ring.gds", shapes)), "metal2")
    assert passed
    assert figures("\n".join(lines))["metal2_wide_space_min_um"] == pytest.approx(2.0, abs=1e-3)


def test_diagonal_edge_fails(tmp_path):
    shapes = [(rule_gds.METAL2, [(0, 0), (2, 0), (4, 2), (4, 4), (0, 4)])]
    result = run(rule_gds.write(tmp_path / "slant.gds", shapes))
    assert result.returncode == 1
    assert "metal2: not measured" in result.stdout
    assert result.stdout.splitlines()[-1] == "rules: FAIL (metal2)"


# unreadable input

def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "missing.gds")
    assert result.returncode == 2
    assert "no file" in result.stderr
    assert "PASS" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    result = run(path)
    assert result.returncode == 2
    assert "not a readable GDS" in result.stderr
    assert "PASS" not in result.stdout
    with pytest.raises(rules.RulesError):
        rules.read_cell(path)


def test_truncated_file_fails(tmp_path):
    whole = rule_gds.lub_case(tmp_path / "whole.gds", [5.0]).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert run(path).returncode == 2


def test_cell_without_rule_layers_fails(tmp_path):
    result = run(rule_gds.write(tmp_path / "other.gds", [((126, 0), (0, 0, 10, 10))]))
    assert result.returncode == 2
    assert "no shape" in result.stderr


def test_unknown_cell_fails(tmp_path):
    result = run(rule_gds.lub_case(tmp_path / "lub.gds", [5.0]), "--cell", "absent")
    assert result.returncode == 2
