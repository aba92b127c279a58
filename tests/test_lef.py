# ==========================================================================
# test_lef.py    known-answer tests of layout/lef.py
# ==========================================================================
import subprocess
import sys
from pathlib import Path

from layout import lef

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import lef_gds  # noqa: E402


def run(gds, out):
    return subprocess.run([sys.executable, "-m", "layout.lef", str(gds), str(out)],
                          cwd=ROOT, capture_output=True, text=True)


def test_pins_on_label_metal(tmp_path):
    name, width, height, pins = lef.abstract(lef_gds.two_ports(tmp_path / "b.gds"))
    assert (name, width, height) == ("block", 40, 20)
    assert pins == {"rfin": {"Metal5": [(0, 8, 4, 12)]}, "vss": {"Metal3": [(0, 0, 40, 2)]}}


def test_obstruction_over_the_outline_on_every_layer(tmp_path):
    result = run(lef_gds.two_ports(tmp_path / "b.gds"), tmp_path / "b.lef")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "b.lef").read_text()
    obstruction = text[text.index("  OBS"):text.index("END block")]
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        assert f"LAYER {layer} ;\n      RECT 0 0 40 20 ;" in obstruction
    assert "SIZE 40 BY 20 ;" in text
    assert "USE GROUND ;" in text


def test_label_on_no_metal_fails(tmp_path):
    gds = lef_gds.block(tmp_path / "b.gds", [(lef_gds.METAL3, (0, 0, 10, 10))],
                       [(lef_gds.METAL5, 5, 5, "rfin")])
    result = run(gds, tmp_path / "b.lef")
    assert result.returncode != 0
    assert "lies on no Metal5" in result.stderr
    assert not (tmp_path / "b.lef").exists()


def test_no_labels_fails(tmp_path):
    gds = lef_gds.block(tmp_path / "b.gds", [(lef_gds.METAL3, (0, 0, 10, 10))], [])
    result = run(gds, tmp_path / "b.lef")
    assert result.returncode != 0
    assert "no port labels" in result.stderr


def test_block_away_from_origin_fails(tmp_path):
    gds = lef_gds.block(tmp_path / "b.gds", [(lef_gds.METAL3, (5, 5, 10, 10))],
                       [(lef_gds.METAL3, 7, 7, "vss")])
    result = run(gds, tmp_path / "b.lef")
    assert result.returncode != 0
    assert "does not start at the origin" in result.stderr


def test_label_on_bent_metal_fails(tmp_path):
    bend = [(0, 0), (10, 0), (10, 2), (2, 2), (2, 10), (0, 10)]
    gds = lef_gds.block(tmp_path / "b.gds", [(lef_gds.METAL3, bend)], [(lef_gds.METAL3, 1, 1, "vss")])
    result = run(gds, tmp_path / "b.lef")
    assert result.returncode != 0
    assert "not a rectangle" in result.stderr
