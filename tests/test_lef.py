# ==========================================================================
# test_lef.py    known-answer tests of layout/lef.py
# ==========================================================================
import math
import subprocess
import sys
from pathlib import Path

import gdstk

from layout import lef

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import lef_gds  # noqa: E402

# the kit's technology LEF: routing pitch and least spacing
KIT = {
    "Metal1":    (0.42, 0.18),
    "Metal2":    (0.48, 0.21),
    "Metal3":    (0.42, 0.21),
    "Metal4":    (0.48, 0.21),
    "Metal5":    (0.42, 0.21),
    "TopMetal1": (3.28, 1.64),
    "TopMetal2": (4.00, 2.00),
}


def run(gds, out):
    return subprocess.run([sys.executable, "-m", "layout.lef", str(gds), str(out)],
                          cwd=ROOT, capture_output=True, text=True)


# --------------------------------------------------------------------------
# an abstract read back, and what a router would object to
# --------------------------------------------------------------------------
def parse(text):
    size = [line.split() for line in text.splitlines() if line.split()[:1] == ["SIZE"]][0]
    width, height = float(size[1]), float(size[3])
    pins, obstruction = {}, {}
    section = layer = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            section = pins.setdefault(words[1], {})
        elif words[:1] == ["OBS"]:
            section = obstruction
        elif words[:1] == ["LAYER"] and section is not None:
            layer = section.setdefault(words[1], [])
        elif words[:1] == ["RECT"]:
            layer.append(tuple(float(v) for v in words[1:5]))
    return width, height, pins, obstruction


def distance(a, b):
    dx = max(b[0] - a[2], a[0] - b[2], 0.0)
    dy = max(b[1] - a[3], a[1] - b[3], 0.0)
    return math.hypot(dx, dy)


def unfit(text):
    width, height, pins, obstruction = parse(text)
    found = []
    for pin, layers in sorted(pins.items()):
        boxes = [box for shapes in layers.values() for box in shapes]
        if not any(b[0] <= 0 or b[1] <= 0 or b[2] >= width or b[3] >= height for b in boxes):
            found.append(f"{pin} inside")
        for layer, shapes in layers.items():
            if any(distance(box, block) < KIT[layer][1] - 1e-6
                   for box in shapes for block in obstruction.get(layer, [])):
                found.append(f"{pin} crowded on {layer}")
    return found


def area(boxes):
    polygons = [gdstk.rectangle(b[:2], b[2:]) for b in boxes]
    return sum(p.area() for p in gdstk.boolean(polygons, [], "or"))


# --------------------------------------------------------------------------
# pins and obstructions
# --------------------------------------------------------------------------
def test_kit_pitch_and_spacing():
    rules = lef.technology()
    for layer, (pitch, spacing) in KIT.items():
        assert rules[layer][:2] == (pitch, spacing), layer


def test_wide_pin_keeps_the_wide_spacing():
    # Metal5 asks 0.21 um beside a narrow line, 0.24 um past 0.39 um and 0.6 um past 10 um
    rules = lef.technology()
    assert lef.clearance(rules, "Metal5", (0, 0, 0.3, 5)) == 0.21
    assert lef.clearance(rules, "Metal5", (0, 0, 1, 5)) == 0.24
    assert lef.clearance(rules, "Metal5", (0, 0, 58.9, 58.9)) == 0.6
    assert lef.clearance(rules, "TopMetal2", (0, 0, 6, 2)) == 2.0
    layers = lef.obstruction(80, 80, {"rfin": {"Metal5": [(0, 0, 40, 40)]}}, [], rules)
    assert min(box[0] for box in layers["Metal5"] if box[1] < 40) == 40.6


def test_pins_on_label_metal(tmp_path):
    name, width, height, pins = lef.abstract(lef_gds.two_ports(tmp_path / "b.gds"))
    assert (name, width, height) == ("block", 40, 20)
    assert pins == {"rfin": {"Metal5": [(0, 8, 4, 12)]}, "vss": {"Metal3": [(0, 0, 40, 2)]}}


def test_layers_whole_but_for_the_cut_outs(tmp_path):
    result = run(lef_gds.two_ports(tmp_path / "b.gds"), tmp_path / "b.lef")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "b.lef").read_text()
    assert "SIZE 40 BY 20 ;" in text
    assert "USE GROUND ;" in text
    assert unfit(text) == []

    _, _, _, obstruction = parse(text)
    for layer in ("Metal1", "Metal2", "Metal4", "TopMetal1", "TopMetal2"):
        assert obstruction[layer] == [(0, 0, 40, 20)], layer

    # each pin grown by its layer's 0.42 um pitch, within the outline
    cuts = {"Metal5": (0, 7.58, 4.42, 12.42), "Metal3": (0, 0, 40, 2.42)}
    for layer, cut in cuts.items():
        assert math.isclose(area(obstruction[layer]), 800 - area([cut]), abs_tol=1e-6), layer
        assert all(lef.common(block, cut) is None for block in obstruction[layer]), layer


def test_plate_stays_covered_beside_a_pin(tmp_path):
    result = run(lef_gds.beside_plate(tmp_path / "b.gds", clear=2.5), tmp_path / "b.lef")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "b.lef").read_text()
    assert unfit(text) == []
    _, _, pins, obstruction = parse(text)
    assert pins == {"gi": {"TopMetal2": [(0, 9, 8.9, 11)]}}
    assert obstruction["TopMetal1"] == [(0, 0, 40, 20)]
    plate = (11.4, 1.4, 30.6, 18.6)
    covered = [lef.common(block, plate) for block in obstruction["TopMetal2"]]
    assert math.isclose(area([box for box in covered if box]), area([plate]), abs_tol=1e-6)


# --------------------------------------------------------------------------
# abstracts that a router cannot use
# --------------------------------------------------------------------------
def test_pin_inside_the_outline_fails(tmp_path):
    result = run(lef_gds.inside(tmp_path / "b.gds"), tmp_path / "b.lef")
    assert result.returncode != 0
    assert "pin en does not touch the outline" in result.stderr
    assert not (tmp_path / "b.lef").exists()

    pins = {"en": {"Metal3": [(10, 8, 14, 12)]}}
    layers = lef.obstruction(40, 20, pins, [], lef.technology())
    assert unfit(lef.lef_text("block", 40, 20, pins, layers)) == ["en inside"]


def test_obstruction_too_close_fails(tmp_path):
    result = run(lef_gds.beside_plate(tmp_path / "b.gds", clear=1.0), tmp_path / "b.lef")
    assert result.returncode != 0
    assert "lies within 2 um of pin gi" in result.stderr
    assert not (tmp_path / "b.lef").exists()

    pins = {"gi": {"TopMetal2": [(0, 9, 10.4, 11)]}}
    plates = [(11.4, 1.4, 30.6, 18.6)]
    layers = lef.obstruction(40, 20, pins, plates, lef.technology())
    assert unfit(lef.lef_text("block", 40, 20, pins, layers)) == ["gi crowded on TopMetal2"]


def test_metal_in_a_cut_out_fails(tmp_path):
    result = run(lef_gds.crowded(tmp_path / "b.gds"), tmp_path / "b.lef")
    assert result.returncode != 0
    assert "Metal3 metal at 0 9.3 6 9.42 lies in a pin's cut-out" in result.stderr
    assert not (tmp_path / "b.lef").exists()


# --------------------------------------------------------------------------
# labels
# --------------------------------------------------------------------------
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
