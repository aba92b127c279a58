# ==========================================================================
# crossings.py    table of the crossing corners from their runs
# ==========================================================================
"""Types doc/crossings.rst from the runs of make crossings.

    python3 -m lna.crossings build/crossings/spec doc/crossings.rst "make crossings" COMMIT DATE
"""

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {
    "ss_cold_fastrc": "ss, 1.08 V, -40 C, res and cap bcs",
    "ss_hot_fastrc":  "ss, 1.08 V, 85 C, res and cap bcs",
    "ff_cold_slowrc": "ff, 1.32 V, -40 C, res and cap wcs",
    "ff_hot_lowvdd":  "ff, 1.08 V, 85 C, res and cap typical",
    "ff_hot_highvdd": "ff, 1.32 V, 85 C, res and cap typical (the worst leakage)",
}
BENCHES = ["sp_hg", "sp_lg", "step", "noise_hg", "tran", "powerdown", "step_vlg", "supply"]
EXTRA = ["tran.core_hg_ma", "tran.core_shift_pct", "tran.x_min", "tran.vcas_min"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")


def figures(folder):
    """Every 'name = value' line that a run and its post printed."""
    found = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def rows():
    specification = tomllib.loads((ROOT / "signoff" / "lna.limits.toml").read_text())["spec"]
    own = tomllib.loads((ROOT / "signoff" / "lna.toml").read_text()).get("spec", [])
    for row in specification + own:
        if row.get("samples") or row.get("corners") or row.get("stretch"):
            continue
        if row["figure"].split(".")[0] not in BENCHES:
            continue
        yield row


def verdict(row, value):
    if value is None:
        return "not measured"
    if "min" in row and value < row["min"]:
        return "missed"
    if "max" in row and value > row["max"]:
        return "missed"
    return "met"


def bound(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def table(spec, run, commit="", date=""):
    values = {}
    for corner in CORNERS:
        for bench in spec.iterdir():
            if (bench / corner).is_dir():
                for name, value in figures(bench / corner).items():
                    values[(corner, f"{bench.name}.{name}")] = value

    lines = [
        "=================================",
        "lna2g4 at the crossings of ranges",
        "=================================",
        "",
        "The benches " + ", ".join(f"``{bench}``" for bench in BENCHES) + " were run",
        f"once on the extracted core and RF block, with the chip's pad at rfin, by ``{run}``",
        f"on commit {commit} ({date}), at the",
        f"{len(CORNERS)} crossings of the specification's ranges listed below. This file was typed",
        "from those runs by ``lna/crossings.py``.",
        "",
    ]
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Conditions"]
    for corner, words in CORNERS.items():
        lines += [f"   * - {corner}", f"     - {words}"]
    lines += ["", "Every row of the specification that these benches judge is given below at",
              "each crossing, with its limit.", ""]
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {corner}" for corner in CORNERS]
    missed = []
    for row in rows():
        lines += [f"   * - {row['name']}", f"     - {bound(row)} {row.get('unit', '')}".rstrip()]
        for corner in CORNERS:
            value = values.get((corner, row["figure"]))
            state = verdict(row, value)
            if state != "met":
                missed.append(f"{row['name']} at {corner}: {state}")
            shown = "not measured" if value is None else f"{value:.2f}"
            lines.append(f"     - {shown}" + ("" if state == "met" else f" ({state})"))
    lines += ["", "The transient also prints M1's current, its shift between the ranges and",
              "the headroom after the range switch.", ""]
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for figure in EXTRA:
        lines.append(f"   * - {figure}")
        for corner in CORNERS:
            value = values.get((corner, figure))
            lines.append("     - not measured" if value is None else f"     - {value:.3f}")
    lines.append("")
    if missed:
        lines += ["The following rows are missed or were not measured at a crossing:", ""]
        lines += [f"- {entry}" for entry in missed]
    else:
        lines.append("Every row is met at every crossing.")
    lines.append("")
    return "\n".join(lines), missed


def main(argv):
    if len(argv) != 6:
        print(__doc__.strip().split("\n")[-1].strip(), file=sys.stderr)
        return 2
    spec = Path(argv[1])
    if not spec.is_dir():
        print(f"crossings: no runs in {spec}", file=sys.stderr)
        return 2
    text, missed = table(spec, argv[3], argv[4], argv[5])
    Path(argv[2]).write_text(text)
    for entry in missed:
        print(f"crossings: {entry}")
    print(f"crossings: wrote {argv[2]}, {len(missed)} rows missed or not measured")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
