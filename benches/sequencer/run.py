import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(Path(__file__).resolve().parent))

from checks import CHECKS, failed_checks  # noqa: E402

TOP = "cal_sequencer"


def cell_models():
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]


def failed_tests(path):
    """Names of the cocotb tests that failed, from the results file."""
    tree = ElementTree.parse(path)
    cases = list(tree.iter("testcase"))
    if not cases:
        raise ValueError(f"{path} lists no test")
    return [case.get("name") for case in cases if case.find("failure") is not None or case.find("error") is not None]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sequencer")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "sequencer_checks.json"
    results.unlink(missing_ok=True)
    report = folder / "results.xml"
    report.unlink(missing_ok=True)

    # The kit's cell models raise a 'sorry' for every ifnone timing arc, so the compiler's
    # messages go to a log.
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "cal_sequencer.sv", *cell_models()], hdl_toplevel=TOP,
                 build_dir=folder / "sim_build", build_args=["-g2012"], timescale=("1ns", "1ps"),
                 always=True, log_file=folder / "iverilog.log")

    # The runner exits by itself on a failed test when it runs under pytest, and the summary
    # below is still wanted then.
    try:
        runner.test(test_module="calibration_bench", hdl_toplevel=TOP, build_dir=folder / "sim_build",
                    test_dir=folder, seed=1, results_xml=str(report), log_file=folder / "cocotb.log",
                    extra_env={"SEQUENCER_RESULTS": str(results)})
    except SystemExit as error:
        print(f"cocotb runner stopped: {error}")

    failed = failed_checks(results)
    crashed = failed_tests(report) if report.is_file() else ["all (no results file)"]
    for name, reason in failed:
        print(f"failed check {name} ({CHECKS.get(name, 'not a check of this bench')}): {reason}")
    for name in crashed:
        print(f"cocotb test {name} stopped with an error")
    figures = json.loads(results.read_text()).get("figures", {}) if results.is_file() else {}
    for name, value in sorted(figures.items()):
        print(f"{name} = {value:g}")
    print(f"checks = {len(CHECKS)}")
    print(f"failures = {len(failed)}")
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
