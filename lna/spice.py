# ==========================================================================
# spice.py    ngspice runs outside sign-off, at one corner
# ==========================================================================
"""Runs a deck body in its own folder with the kit's models at a corner.

Used by the gm/ID tables, the sizing sweep and the model's block runs made
by hand. Sign-off runs its own decks and needs none of this.
"""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = "ihp-sg13g2"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passive: str = "typ"


CORNERS = {
    "tt":      Corner("tt",      "tt", 1.20,  27, "typ"),
    "ss_hot":  Corner("ss_hot",  "ss", 1.08,  85, "wcs"),
    "ss_cold": Corner("ss_cold", "ss", 1.08, -40, "wcs"),
    "ff_cold": Corner("ff_cold", "ff", 1.32, -40, "bcs"),
}


def models_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    folder = Path(root, PDK, "libs.tech", "ngspice")
    if not folder.is_dir():
        raise RuntimeError(f"no ngspice models under {folder}")
    return folder


def header(corner, mismatch=False):
    """Model sections, temperature and vdd, as sign-off writes them."""
    folder = models_folder() / "models"
    end = "_mismatch" if mismatch else ""
    sections = {
        "MOSlv": f"mos_{corner.process}{end}",
        "MOShv": f"mos_{corner.process}{end}",
        "RES":   f"res_{corner.passive}{end}",
        "CAP":   f"cap_{corner.passive}{end}",
        "HBT":   f"hbt_{corner.passive}{end}",
        "DIO":   f"dio_{corner.process if corner.process in ('ss', 'ff') else 'tt'}",
    }
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    return "\n".join(lines) + "\n"


def run(body, folder, corner, title="run", timeout=1800):
    """Write folder/title.sp with the kit's models at corner and run it."""
    return run_text(f"* {title} at {corner.name}\n{header(corner)}{body}\n.end\n", folder, title, timeout)


def run_text(text, folder, title, timeout=1800):
    """Write folder/title.sp and run ngspice on it, one thread. Returns the log text.

    Raises RuntimeError when ngspice fails or reports an error, so that no
    caller reads a figure from a run that did not finish.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = (models_folder() / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(start + "\nset num_threads=1\n")
    deck = folder / f"{title}.sp"
    deck.write_text(text)
    environment = dict(os.environ, PDK=PDK, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{title}.log").write_text(log)
    reason = failure(log, done.returncode)
    if reason:
        raise RuntimeError(f"ngspice failed in {deck}: {reason}")
    return log


def failure(log, returncode):
    """Why a run failed, from its log and exit code, or None when it did not."""
    bad = re.search(r"(?im)^(error|fatal)\b.*|timestep too small.*|simulation\(s\) aborted"
                    r"|no such vector.*", log)
    # A singular first Newton step that gmin or source stepping then solves
    # leaves a converged operating point; any other singular matrix fails.
    singular = re.search(r"singular matrix.*", log)
    if singular and not re.search(r"(gmin|source) stepping completed", log):
        bad = bad or singular
    if bad:
        return bad.group(0)
    return f"exit code {returncode}" if returncode else None


def values(log):
    """{name: value} of the lines 'name = number' that a deck printed."""
    found = {}
    for name, text in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", log):
        try:
            found[name.lower()] = float(text.rstrip(","))
        except ValueError:
            continue
    return found
