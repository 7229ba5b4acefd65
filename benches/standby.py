import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import macro_run  # noqa: E402
import spice_run  # noqa: E402
import make_column_benches as column  # noqa: E402

HERE = Path(__file__).resolve().parent
CELLS = column.BITS * column.WORDS


def per_bit_na(found, name):
    """Current of both supplies over the 256 cells, in nA."""
    return 1e3 * (found[f"vdd_{name}_ua"] + found[f"vddh_{name}_ua"]) / CELLS


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    for name in ("ones", "zeros"):
        deck = f"standby_{name}"
        lines = (HERE / f"{deck}.sp").read_text().splitlines()
        found = column.figures(spice_run.run(macro_run.deck(lines, run_dir), run_dir, deck))
        for supply in ("vdd", "vddh"):
            if f"{supply}_{name}_ua" not in found:
                raise RuntimeError(f"{deck}: no {supply}_{name}_ua in {deck}.log")
            print(f"{supply}_{name}_ua = {found[f'{supply}_{name}_ua']:.6g}")
        print(f"per_bit_{name}_na = {per_bit_na(found, name):.6g}")


if __name__ == "__main__":
    macro_run.run_bench("standby", main)
