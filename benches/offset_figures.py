"""Figures of the latch benches from their strobe records.

python3 benches/offset_figures.py [offset|trim|drift] [LOG]

Reads run.log in $SIGNOFF_DIR, or LOG, and prints the figures. Exits non-zero when a record is missing,
garbled or unresolved, or when a search did not see Q on both sides of its result.
"""
import os
import re
import sys
from pathlib import Path

from offset_decks import DRIFT_TEMPERATURES, SEARCHES

RECORD = re.compile(r"^record (\S+) (.*)$")
DECISION = re.compile(r"^decision (one|zero) (.*)$")
RESIDUAL = re.compile(r"^residual (.*)$")
LIMIT_MV = 3.0


class RecordError(Exception):
    pass


def numbers(fields, count, line):
    values = fields.split()
    if len(values) != count:
        raise RecordError(f"garbled record: {line}")
    try:
        return [float(value) for value in values]
    except ValueError:
        raise RecordError(f"garbled record: {line}") from None


def parse(text):
    """Strobe records by kind, each (code, decision, resolved, difference mV, release mV) in the order run,
    the decision times by side, and the short residuals as (code, difference mV)."""
    records, decisions = {}, {}
    residuals = []
    for line in text.splitlines():
        line = line.strip()
        match = RECORD.match(line)
        if match:
            code, decision, resolved, difference, release = numbers(match.group(2), 5, line)
            if decision not in (0, 1) or resolved not in (0, 1) or code != int(code) or not 0 <= code <= 31:
                raise RecordError(f"garbled record: {line}")
            records.setdefault(match.group(1), []).append(
                (int(code), int(decision), int(resolved), difference, release))
            continue
        match = DECISION.match(line)
        if match:
            decisions[match.group(1)] = numbers(match.group(2), 2, line)
            continue
        match = RESIDUAL.match(line)
        if match:
            residuals.append(tuple(numbers(match.group(1), 2, line)))
    return records, decisions, residuals


def search_code(calibration):
    """The code that the successive approximation keeps, checked against the order of its trials."""
    if len(calibration) != 5:
        raise RecordError(f"{len(calibration)} calibration strobes, not 5")
    code = 0
    for bit, (trial, decision, _, _, _) in zip((16, 8, 4, 2, 1), calibration):
        if trial != code + bit:
            raise RecordError(f"calibration trial {trial} where {code + bit} was due")
        if decision:
            code = trial
    return code


def flip_point(kind, records, resolution_mv):
    """Difference RBL - VREF at which Q flips: midway between the highest difference that read a one
    (RBL below the flip point) and the lowest that read a zero. A strobe that left Q between the rails
    was at the flip point itself, and is taken as the result where it lies inside that bracket."""
    if not records:
        raise RecordError(f"no {kind} strobes")
    codes = {record[0] for record in records}
    if len(codes) != 1:
        raise RecordError(f"{kind} strobes at more than one code")
    ones = [difference for _, decision, resolved, difference, _ in records if resolved and decision == 1]
    zeros = [difference for _, decision, resolved, difference, _ in records if resolved and decision == 0]
    open_strobes = [difference for _, _, resolved, difference, _ in records if not resolved]
    if not ones or not zeros:
        raise RecordError(f"{kind} search never saw Q on both sides")
    low, high = max(ones), min(zeros)
    if low >= high:
        raise RecordError(f"{kind} search read a one above a zero ({low:.3f} against {high:.3f} mV)")
    if open_strobes:
        if len(open_strobes) > 2 or not all(low <= value <= high for value in open_strobes):
            raise RecordError(f"{kind} search left Q between the rails away from its flip point")
        return sum(open_strobes) / len(open_strobes), codes.pop()
    if high - low > resolution_mv * 1.001:
        raise RecordError(f"{kind} search ended {high - low:.3f} mV wide")
    return (low + high) / 2, codes.pop()


def by_code(records):
    grouped = {}
    for record in records:
        grouped.setdefault(record[0], []).append(record)
    return grouped


def offset_figures(text):
    records, _, residuals = parse(text)
    code = search_code(records.get("calibration", []))
    trimmed, trimmed_code = flip_point("trimmed", records.get("trimmed"), SEARCHES["trimmed"][1])
    if trimmed_code != code:
        raise RecordError(f"trimmed offset taken at code {trimmed_code}, the search found {code}")
    untrimmed, untrimmed_code = flip_point("untrimmed", records.get("untrimmed"), SEARCHES["untrimmed"][1])
    if untrimmed_code != 16:
        raise RecordError(f"untrimmed offset taken at code {untrimmed_code}")
    if len(residuals) != 1 or residuals[0][0] != code:
        raise RecordError("no single residual of the opened short at the code found")
    return {"final_code": code,
            "offset_trimmed_mv": abs(trimmed),
            "offset_trimmed_signed_mv": trimmed,
            "offset_untrimmed_mv": untrimmed,
            "short_residual_mv": residuals[0][1],
            "calibration_strobe_difference_mv": records["calibration"][-1][3],
            "release_step_mv": records["trimmed"][0][4]}


def trim_figures(text):
    records, decisions, _ = parse(text)
    grouped = by_code(records.get("range", []))
    offsets = {}
    for code in (0, 16, 31):
        offsets[code], _ = flip_point(f"code {code}", grouped.get(code), SEARCHES["range"][1])
    if set(grouped) != {0, 16, 31}:
        raise RecordError(f"range strobes at codes {sorted(grouped)}")
    for side in ("one", "zero"):
        if side not in decisions:
            raise RecordError(f"no decision time for a {side}")
        if decisions[side][1] <= 0:
            raise RecordError(f"decision time for a {side} is not positive")
    # Take the range from zero, not from the mid code, so that the systematic offset, kickback of the
    # shared reference included, counts against the side that it uses up.
    return {"offset_code0_mv": offsets[0],
            "offset_code16_mv": offsets[16],
            "offset_code31_mv": offsets[31],
            "step_mv": (offsets[0] - offsets[31]) / 31,
            "trim_range_mv": min(offsets[0], -offsets[31]),
            "decision_ns": max(decisions["one"][1], decisions["zero"][1])}


def crossing(temperatures, offsets, calibrated):
    """Temperature change from calibration at which the held offset first reaches the limit, by linear
    interpolation between reads; None where it stays within."""
    for (t0, v0), (t1, v1) in zip(zip(temperatures, offsets), zip(temperatures[1:], offsets[1:])):
        if abs(v1) > LIMIT_MV >= abs(v0):
            edge = LIMIT_MV if v1 > 0 else -LIMIT_MV
            return abs(t0 + (edge - v0) / (v1 - v0) * (t1 - t0) - calibrated)
        if abs(v0) > LIMIT_MV:
            return 0.0
    return None


def drift_figures(text):
    records, _, _ = parse(text)
    values = {}
    for calibrated, reads in DRIFT_TEMPERATURES.items():
        tag = "cold" if calibrated < 0 else "hot"
        code = search_code(records.get(f"calibration_{tag}", []))
        offsets = []
        for temperature in reads:
            offset, held = flip_point(f"{tag} {temperature:g}", records.get(f"held_{tag}_{temperature:g}"),
                                      SEARCHES["drift"][1])
            if held != code:
                raise RecordError(f"read at code {held} after calibration to {code}")
            offsets.append(offset)
        values[f"code_{tag}"] = code
        for temperature, offset in zip(reads, offsets):
            values[f"offset_{tag}_at_{temperature:g}_mv".replace("-", "minus").replace(".", "p")] = offset
        values[f"change_{tag}_mv"] = offsets[-1] - offsets[0]
        span = crossing(reads, offsets, calibrated)
        values[f"span_{tag}_c"] = abs(reads[-1] - calibrated) if span is None else span
    return values


KINDS = {"offset": offset_figures, "trim": trim_figures, "drift": drift_figures}


def main(argv):
    kind = argv[1] if len(argv) > 1 and argv[1] in KINDS else "offset"
    rest = argv[2:] if len(argv) > 1 and argv[1] in KINDS else argv[1:]
    path = Path(rest[0]) if rest else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        values = KINDS[kind](path.read_text())
    except (OSError, RecordError) as error:
        print(f"offset_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
