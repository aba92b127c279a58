# ==========================================================================
# plots.py    datasheet curves from a sign-off run
# ==========================================================================
"""Draws S21 and S11 of both ranges, and the gm/ID curves, into doc/.

    python3 -m lna.plots build/signoff/lna "signoff run signoff/lna.toml"
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

from lna import gmid, measure, spice  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}


def s_parameters(run, label, out):
    figure, (gain, match) = pyplot.subplots(1, 2, figsize=(8, 3.2))
    for bench, style in (("sp_hg", "-"), ("sp_lg", "--")):
        for corner in CORNERS:
            path = Path(run) / "spec" / bench / corner / "sp_wide.s2p"
            frequency, s = measure.read_touchstone(path)
            keep = (frequency >= 1e9) & (frequency <= 4e9)
            name = f"{bench[3:]} {corner}"
            gain.plot(frequency[keep] / 1e9, measure.decibels(s[keep, 1, 0]), style, color=COLOURS[corner], label=name, linewidth=1)
            match.plot(frequency[keep] / 1e9, measure.decibels(s[keep, 0, 0]), style, color=COLOURS[corner], label=name, linewidth=1)
    for axis, title in ((gain, "S21 (dB)"), (match, "S11 (dB)")):
        axis.axvspan(2.40, 2.48, color="0.9")
        axis.set_xlabel("frequency (GHz)")
        axis.set_title(title, fontsize=9)
        axis.grid(True, linewidth=0.3)
    match.legend(fontsize=6, ncol=2)
    figure.suptitle(f"extracted core, {label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    pyplot.close(figure)


def gm_id_curves(out):
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(8, 3.2))
    for name in gmid.SWEEPS:
        table = gmid_table(name)
        strong = table["vgs"] > 0.3
        left.semilogy(table["gm_id"][strong], table["id_w"][strong], label=name, linewidth=1)
        right.plot(table["gm_id"][strong], table["ft_ghz"][strong], label=name, linewidth=1)
    left.set_ylabel("ID/W (uA/um)")
    right.set_ylabel("fT (GHz)")
    for axis in (left, right):
        axis.set_xlabel("gm/ID (S/V)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    figure.suptitle("one 5 um x 0.13 um sg13_lv_nmos finger, ngspice DC sweeps (make tables)", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    pyplot.close(figure)


def gmid_table(name):
    from lna import sizing
    return sizing.read_table(spice.ROOT / "doc" / f"gmid_{name}.csv")


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().split("\n")[-1].strip(), file=sys.stderr)
        return 2
    folder = spice.ROOT / "doc"
    s_parameters(argv[1], argv[2], folder / "s_parameters.png")
    gm_id_curves(folder / "gmid.png")
    print(f"wrote {folder / 's_parameters.png'} and {folder / 'gmid.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
