import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import macro_run  # noqa: E402
import spice_run  # noqa: E402
import make_column_benches as column  # noqa: E402
# the column as extracted, held against signoff's merged netlist, as the offset_sequence bench takes it
from offset_reads import deck as extracted_deck  # noqa: E402

HERE = Path(__file__).resolve().parent


def total(core, sequencer):
    """Power of the core at 100 MHz plus the idle sequencer; a wrong read voids the figure."""
    if core["read_errors"] != 0:
        raise RuntimeError(f"core: {core['read_errors']:.0f} reads wrong")
    return core["core_power_mw"] + sequencer["sequencer_idle_mw"]


NEEDED = {"power": ("core_power_mw", "read_errors"), "power_sequencer": ("sequencer_idle_mw", "busy_fall_ns")}


def energy():
    """The energy deck alone, for `make energy`: every figure that it prints."""
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    log = spice_run.run(extracted_deck((HERE / "energy.sp").read_text().splitlines(), run_dir), run_dir, "energy")
    found = column.figures(log)
    if not any(name.startswith("read_") for name in found):
        raise RuntimeError("no energy figures in energy.log")
    for name, number in found.items():
        print(f"{name} = {number:.6g}")


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    decks = {"power": extracted_deck((HERE / "power.sp").read_text().splitlines(), run_dir),
             "power_sequencer": macro_run.deck((HERE / "power_sequencer.sp").read_text().splitlines(), run_dir)}
    # Run the two decks at once, one thread each, so that the bench takes the time of the longer alone.
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        logs = dict(zip(decks, pool.map(lambda name: spice_run.run(decks[name], run_dir, name), decks)))
    parts = {}
    for name, needed in NEEDED.items():
        parts[name] = column.figures(logs[name])
        for figure in needed:
            if figure not in parts[name]:
                raise RuntimeError(f"{name}: no {figure} in {name}.log")
    core, sequencer = parts["power"], parts["power_sequencer"]
    print(f"core_power_mw = {core['core_power_mw']:.6g}")
    print(f"read_errors = {core['read_errors']:.0f}")
    print(f"sequencer_idle_mw = {sequencer['sequencer_idle_mw']:.6g}")
    print(f"busy_fall_ns = {sequencer['busy_fall_ns']:.6g}")
    print(f"power_mw = {total(core, sequencer):.6g}")


if __name__ == "__main__":
    if sys.argv[1:] == ["energy"]:
        macro_run.run_bench("energy", energy)
    else:
        macro_run.run_bench("power", main)
