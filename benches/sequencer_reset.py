import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(samples|busy_fell|unknown_outputs) = (\d+)$")
UNKNOWN = re.compile(r"^unknown output (\S+)$")
FINISHED = "reset test finished"


def cell_models():
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]


def judge(text):
    """Unknown output bits from the bench's output. An incomplete run is an error."""
    figures, names = {}, []
    for line in text.splitlines():
        line = line.strip()
        if match := FIGURE.match(line):
            if match.group(1) in figures:
                raise ValueError(f"{match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
        elif match := UNKNOWN.match(line):
            names.append(match.group(1))
    if FINISHED not in text.splitlines():
        raise ValueError("the reset test did not finish")
    missing = {"samples", "busy_fell", "unknown_outputs"} - set(figures)
    if missing:
        raise ValueError(f"no {', '.join(sorted(missing))} in the output")
    if figures["samples"] < 1:
        raise ValueError("no output was sampled")
    if figures["busy_fell"] != 1:
        raise ValueError("BUSY did not fall after both resets, so no whole calibration was sampled")
    if figures["unknown_outputs"] != len(names):
        raise ValueError(f"{figures['unknown_outputs']} unknown outputs counted, {len(names)} named")
    return names, figures["samples"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sequencer_reset")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "sequencer_reset.vvp"
    program.unlink(missing_ok=True)

    # The kit's cell models raise a 'sorry' for every ifnone timing arc, so the compiler's
    # messages go to a log.
    sources = [ROOT / "rtl" / "cal_sequencer.sv", ROOT / "benches" / "sequencer_reset.sv", *cell_models()]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "sequencer_reset", "-o", str(program), *map(str, sources)],
                              capture_output=True, text=True, timeout=120)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        print(compiled.stderr)
        return 1

    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=120, cwd=folder)
    (folder / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        print(ran.stdout + ran.stderr)
        return 1
    names, samples = judge(ran.stdout)
    for name in names:
        print(f"unknown output {name}")
    print(f"samples = {samples}")
    print(f"unknown_outputs = {len(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
