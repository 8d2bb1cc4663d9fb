# ----------------------------------------------------------------------------
# blocks.py  run folders, decks and phasors of the model's block runs
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from paua.rawfile import run_plot                         # noqa: E402
from paua.spectrum import resample, settled_phasors       # noqa: E402

# every settled window holds two periods of the 5 MHz tone grid
PERIOD = 200e-9
WINDOW = 400e-9

ERROR_LINE = re.compile(r"^\s*(error|.*simulation\(s\) aborted|.*doanalyses:.*"
                        r"failed|.*timestep too small)", re.I | re.M)

# The kit's compact models are OSDI modules, which a deck run from its own
# folder must load itself.
OSDI = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.tech/ngspice/osdi"
SPICEINIT = "set num_threads=1\n" + "".join(
    f"osdi '{OSDI / name}'\n"
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"))


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def inline(text, seen=()):
    """The deck body with its project includes pasted in."""
    out = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match and not match[1].startswith("/"):
            path = ROOT / match[1]
            if path in seen:
                continue
            out.append(inline(path.read_text(), seen + (path,)))
        else:
            out.append(line)
    return "\n".join(out)


def set_param(text, name, value):
    pattern = re.compile(rf"(^\.param\b.*?\b{name}\s*=\s*)([^\s]+)", re.M | re.I)
    if not pattern.search(text):
        raise BenchError(f"deck has no .param {name}")
    return pattern.sub(lambda m: m[1] + f"{value:.9g}", text, count=1)


def write_deck(work, source, params=None, edit=None):
    """Run folder with the corner header, the netlist and the deck body."""
    work.mkdir(parents=True, exist_ok=True)
    title, _, body = source.read_text().partition("\n")
    body = inline(body)
    for name, value in (params or {}).items():
        body = set_param(body, name, value)
    if edit:
        body = edit(body)
    shutil.copy(os.environ["SIGNOFF_NETLIST"], work / "cells.spice")
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    (work / "run.sp").write_text(
        f"{title}\n{header}\n.include cells.spice\n{body}\n")
    (work / ".spiceinit").write_text(SPICEINIT)
    return work


def simulate(work):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(work / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work,
                              stdout=log, stderr=subprocess.STDOUT,
                              env=environment)
    text = (work / "run.log").read_text(errors="replace")
    bad = ERROR_LINE.search(text)
    if done.returncode != 0 or bad:
        reason = bad[0].strip() if bad else f"exit {done.returncode}"
        raise BenchError(f"{work.name}: ngspice failed ({reason})")
    return work


def run_all(works, parallel=2):
    with ThreadPoolExecutor(parallel) as pool:
        return list(pool.map(simulate, works))


def echoed(work, names):
    """Figures that a deck echoed as 'name = value' into its log."""
    text = (work / "run.log").read_text(errors="replace")
    found = dict(re.findall(r"^(\w+) = (\S+)\s*$", text, re.M))
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except (KeyError, ValueError) as error:
            raise BenchError(f"{work.name}: no figure {name} in run.log") \
                from error
    return values


def folder():
    return pathlib.Path(os.environ["SIGNOFF_DIR"])


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}")


# ----------------------------------------------------------------------------
# Phasors
# ----------------------------------------------------------------------------

def load(work, name, vectors=()):
    """A run's raw file, failing on a missing file or vector."""
    try:
        plot = run_plot(str(work / name))
    except (OSError, ValueError) as error:
        raise BenchError(f"{work.name}: {name} unreadable ({error})") from error
    missing = [vector for vector in vectors if vector.lower() not in plot.data]
    if missing:
        raise BenchError(f"{work.name}: {name} has no {', '.join(missing)}")
    return plot


def window_phasors(plot, signal, start, frequencies):
    """Hann phasors over one settled window, phase referred to t = 0."""
    return settled_phasors(plot["time"], signal, start, frequencies, WINDOW)


def window_mean(plot, signal, start):
    return float(np.mean(resample(plot["time"], signal, start, WINDOW)))


def sine_phase_deg(phasor):
    """SIN source phase in degrees that gives this cosine phasor."""
    return float(np.degrees(np.angle(phasor))) + 90.0
