# ----------------------------------------------------------------------------
# simrun.py  runs a project bench through signoff sim
# ----------------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "tests/blocks.toml"
FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?\d+)?)")


class BenchError(RuntimeError):
    pass


def run_bench(bench, corner="tt_1v80_27C", at=None, timeout=1500):
    """Figures that a bench prints at one corner, from its run and post logs."""
    for tool in ("signoff", "ngspice"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    if at:
        command += ["--at", at]
    result = subprocess.run(command, cwd=ROOT, capture_output=True,
                            text=True, timeout=timeout)
    if result.returncode != 0 or "ngspice:" in result.stdout:
        raise BenchError(f"{bench} at {corner} failed:\n{result.stdout}"
                         f"\n{result.stderr}")
    logs = sorted((ROOT / "build" / "signoff").glob(
        f"*.sim.{bench}/spec/{bench}/{corner}*/run.log"))
    if not logs:
        raise BenchError(f"{bench} left no run.log")
    figures = {}
    for log in logs:
        text = log.read_text(errors="replace")
        if "error" in text.lower() and "simulation interrupted" in text.lower():
            raise BenchError(f"{bench}: ngspice stopped, see {log}")
        # a post script's figures land in post.log beside run.log
        post = log.with_name("post.log")
        if post.exists():
            text += "\n" + post.read_text(errors="replace")
        for line in text.splitlines():
            for name, value in FIGURE.findall(line):
                figures[(log.parent.name, name)] = float(value)
    return figures


def figure(figures, name):
    """The one value of a figure, failing where it is absent or repeated."""
    values = [value for (_, key), value in figures.items() if key == name]
    if len(values) != 1:
        raise BenchError(f"figure {name} printed {len(values)} times")
    return values[0]
