import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import macro_run  # noqa: E402
import spice_run  # noqa: E402
import make_column_benches as column  # noqa: E402

HERE = Path(__file__).resolve().parent


def total(core, sequencer):
    """Power of the core at 100 MHz plus the idle sequencer; a wrong read voids the figure."""
    if core["read_errors"] != 0:
        raise RuntimeError(f"core: {core['read_errors']:.0f} reads wrong")
    return core["core_power_mw"] + sequencer["sequencer_idle_mw"]


NEEDED = {"power": ("core_power_mw", "read_errors"), "power_sequencer": ("sequencer_idle_mw", "busy_fall_ns")}


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    decks = {name: macro_run.deck((HERE / f"{name}.sp").read_text().splitlines(), run_dir) for name in NEEDED}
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
    macro_run.run_bench("power", main)
