# ----------------------------------------------------------------------------
# runner.py  builds and runs the tcr cocotb bench in Icarus
# ----------------------------------------------------------------------------

import json
import pathlib
import shutil
import sys
import xml.etree.ElementTree as ElementTree

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]


class BenchError(Exception):
    pass


def run(work_dir, rtl=ROOT / "rtl" / "tcr.sv"):
    """Run the bench in work_dir and return its summary."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb cannot be imported: {error}") from error

    for path in (str(ROOT), str(HERE)):
        if path not in sys.path:
            sys.path.insert(0, path)

    work_dir = pathlib.Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    results_path = work_dir / "regbench.json"
    xml_path = work_dir / "results.xml"
    for stale in (results_path, xml_path):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    try:
        runner.build(
            sources=[pathlib.Path(rtl).resolve()],
            hdl_toplevel="tcr",
            build_dir=work_dir / "sim_build",
            timescale=("1ns", "1ps"),
            always=True,
            log_file=work_dir / "build.log",
        )
        runner.test(
            test_module="tcr_bench",
            hdl_toplevel="tcr",
            build_dir=work_dir / "sim_build",
            test_dir=work_dir,
            results_xml=str(xml_path),
            seed=1,
            extra_env={"REGBENCH_RESULTS": str(results_path), "REGBENCH_ROOT": str(ROOT)},
            log_file=work_dir / "sim.log",
        )
    except (Exception, SystemExit) as error:
        raise BenchError(f"Icarus or cocotb failed: {error}") from error

    if not xml_path.is_file():
        raise BenchError(f"cocotb wrote no {xml_path.name}")
    testcases = ElementTree.parse(xml_path).getroot().iter("testcase")
    if not any(testcase.get("name", "").endswith("load_every_mode") for testcase in testcases):
        raise BenchError(f"{xml_path.name} holds no load_every_mode test")

    if not results_path.is_file():
        raise BenchError(f"the bench wrote no {results_path.name}, see {work_dir / 'sim.log'}")
    try:
        summary = json.loads(results_path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{results_path.name} cannot be read: {error}") from error
    if summary.get("error"):
        raise BenchError(summary["error"])
    if not summary.get("complete"):
        raise BenchError(f"the bench stopped before its end, see {work_dir / 'sim.log'}")
    return summary
