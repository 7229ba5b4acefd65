import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from make_benches import column_offsets_mv  # noqa: E402

CODE = re.compile(r"^trim_code_(\d+) = ([-+0-9.eE]+)\s*$")
COLUMNS = 16
CODES = 32

# a step of 2.0 to 4.5 mV is what the centred search allows
STEP_MV = (2.0, 4.5)
TOLERANCE_CODES = 1.5


def read_codes(text):
    """Final code of each column from the deck's output; every column exactly once."""
    codes = {}
    for line in text.splitlines():
        match = CODE.match(line.strip())
        if not match:
            continue
        column, value = int(match.group(1)), float(match.group(2))
        if column in codes:
            raise ValueError(f"code of column {column} printed twice")
        if value != int(value) or not 0 <= value < CODES:
            raise ValueError(f"code of column {column} is {value}, not a 5-bit code")
        codes[column] = int(value)
    missing = sorted(set(range(COLUMNS)) - set(codes))
    if missing or len(codes) != COLUMNS:
        raise ValueError(f"no code for columns {missing}")
    return [codes[column] for column in range(COLUMNS)]


def median(values):
    ordered = sorted(values)
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else 0.5 * (ordered[middle - 1] + ordered[middle])


def misplaced(codes, offsets_mv):
    """Columns whose code is off the line through all of them, and the step of that line.

    The line is a Theil-Sen fit, so two crossed columns cannot drag it towards themselves. A code
    must rise with the planted offset, because the trim legs strengthen the INP side.
    """
    slopes = [(codes[j] - codes[i]) / (offsets_mv[j] - offsets_mv[i])
              for i in range(len(codes)) for j in range(i + 1, len(codes))]
    slope = median(slopes)
    intercept = median([c - slope * o for c, o in zip(codes, offsets_mv)])
    if slope <= 0 or not STEP_MV[0] <= 1.0 / slope <= STEP_MV[1]:
        return len(codes), (1.0 / slope if slope else float("inf"))
    count = sum(1 for c, o in zip(codes, offsets_mv) if abs(c - (intercept + slope * o)) > TOLERANCE_CODES)
    return count, 1.0 / slope


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    codes = read_codes(log.read_text())
    count, step = misplaced(codes, column_offsets_mv())
    print(f"fitted_step_mv = {step:.3f}")
    print(f"misplaced_codes = {count}")


if __name__ == "__main__":
    main()
