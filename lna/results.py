# ==========================================================================
# results.py    table of results per corner from a sign-off run
# ==========================================================================
"""Types the README's table of results from a run's spec/values.csv.

    python3 -m lna.results build/signoff/lna/spec/values.csv "signoff run signoff/lna.toml" [OTHER_VALUES]
    python3 -m lna.results --own build/signoff/lna/spec/values.csv "signoff run signoff/lna.toml"

With --own the table holds the project's own rows of signoff/lna.toml
instead of the specification's locked rows. A figure in brackets is the
move from OTHER_VALUES, the schematic run of the same benches unless
--against "TEXT" names that run otherwise.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def limits(own=False):
    name = "lna.toml" if own else "lna.limits.toml"
    table = tomllib.loads((ROOT / "signoff" / name).read_text())
    found = {}
    for row in table.get("spec", []):
        bound = []
        if "min" in row:
            bound.append(f">= {row['min']:g}")
        if "max" in row:
            bound.append(f"<= {row['max']:g}")
        found[row["name"]] = (" and ".join(bound), row.get("unit", ""), row.get("stretch", False))
    return found


def worst(values, low_is_bad):
    return min(values) if low_is_bad else max(values)


# signoff calls the netlists of the configuration "configured"; lna_core and
# lna_rf have their layouts and parasitics = "c" there, so both are extracted
NETLISTS = {"configured": "extracted"}


def read_rows(path):
    rows = {}
    with open(path) as text:
        for entry in csv.DictReader(text):
            place = entry["where"].split(" sample")[0]
            rows.setdefault(entry["row"], {}).setdefault(place, []).append((float(entry["value"]), NETLISTS.get(entry["netlist"], entry["netlist"])))
    return rows


def table(path, run, schematic_path=None, own=False, against="the schematic run of the same benches"):
    rows = read_rows(path)
    schematic = read_rows(schematic_path) if schematic_path else {}
    bounds = limits(own)
    lines = [f"| Row | Limit | Unit | {' | '.join(CORNERS)} | Netlist |", "|---" * (len(CORNERS) + 4) + "|"]
    for name, (bound, unit, stretch) in bounds.items():
        if name not in rows:
            lines.append(f"| {name} | {bound} | {unit} | " + " | ".join("not run" for _ in CORNERS) + " | |")
            continue
        cells, netlists = [], set()
        low_is_bad = bound.startswith(">=")
        for corner in CORNERS:
            found = rows[name].get(corner)
            if not found:
                cells.append("")
                continue
            netlists.update(netlist for _, netlist in found)
            value = worst([value for value, _ in found], low_is_bad)
            text = f"{value:.2f}" + (f" (worst of {len(found)})" if len(found) > 1 else "")
            before = schematic.get(name, {}).get(corner)
            if before and len(found) == 1 and len(before) == 1:
                text += f" ({value - before[0][0]:+.2f})"
            cells.append(text)
        label = f"{name} (stretch)" if stretch else name
        lines.append(f"| {label} | {bound} | {unit} | " + " | ".join(cells) + f" | {', '.join(sorted(netlists))} |")
    lines.append("")
    lines.append(f"Run: `{run}`; values typed by `lna/results.py` from its `spec/values.csv`.")
    if schematic:
        lines.append(f"In brackets: the move from {against}.")
    return "\n".join(lines)


def main(argv):
    own = "--own" in argv
    argv = [word for word in argv if word != "--own"]
    against = "the schematic run of the same benches"
    if "--against" in argv:
        at = argv.index("--against")
        if at + 1 >= len(argv):
            print("--against needs the name of the other run", file=sys.stderr)
            return 2
        against = argv[at + 1]
        argv = argv[:at] + argv[at + 2:]
    if len(argv) not in (3, 4):
        print(__doc__.strip().split("\n")[2].strip(), file=sys.stderr)
        return 2
    print(table(argv[1], argv[2], argv[3] if len(argv) == 4 else None, own, against))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
