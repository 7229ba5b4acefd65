import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.latch import BITS, CODES, ideal_code, within_range  # noqa: E402

CHECKS = {
    "order": "CAL rises first, then six SHORT pulses each followed by one SAE_CAL pulse, the warm-up strobe's and one for each bit, all inside CAL and on clock edges",
    "short_with_strobe": "SHORT falls and SAE_CAL rises at the same clock edge",
    "codes": "every final code within one code of the ideal code for its planted offset",
    "saturation": "offsets beyond the trim range end at code 0 or 31",
    "busy_time": "BUSY falls once, within 250 ns of the reset release",
    "clock_gated": "no gated clock edge, state change or output change once BUSY is low",
    "host_blocked": "while BUSY is high, RE, WE and SAE reach no word line, write enable or strobe, and the precharge follows PRECHARGE alone",
    "precharge": "PRECHARGE is high through reset and for at least a clock period after the release, and low from before the first SHORT",
    "reset_restart": "a reset during or after calibration restores the reset state and calibrates again",
}

BUSY_LIMIT_NS = 250.0


def pulses(events, name):
    """(rise, fall) times of a signal from its (time, level) events. An unknown level is an error."""
    found, rise, level = [], None, None
    for time, value in events:
        if value not in (0, 1):
            raise ValueError(f"{name} is {value!r} at {time} ps")
        if value == level:
            continue
        if value == 1:
            rise = time
        elif rise is not None:
            found.append((rise, time))
            rise = None
        level = value
    if rise is not None:
        found.append((rise, None))
    return found


def order_problems(cal, short, strobe, period_ps, bits=BITS):
    """Problems of the order of one calibration: a warm-up strobe, then one strobe for each bit."""
    problems = []
    cal_pulses, short_pulses, strobe_pulses = pulses(cal, "CAL"), pulses(short, "SHORT"), pulses(strobe, "SAE_CAL")
    if len(cal_pulses) != 1:
        return [f"CAL has {len(cal_pulses)} high periods, not one"]
    cal_rise, cal_fall = cal_pulses[0]
    if len(short_pulses) != bits + 1 or len(strobe_pulses) != bits + 1:
        return [f"{len(short_pulses)} SHORT and {len(strobe_pulses)} SAE_CAL pulses, not {bits + 1} each"]
    last_fall = cal_rise
    for bit, ((short_rise, short_fall), (strobe_rise, strobe_fall)) in enumerate(zip(short_pulses, strobe_pulses)):
        label = f"bit {bits - bit}" if bit else "warm-up strobe"
        if short_fall is None or strobe_fall is None:
            problems.append(f"{label}: a pulse does not end")
            continue
        if not last_fall <= short_rise:
            problems.append(f"{label}: SHORT rises at {short_rise} ps, before the previous pulse ends")
        if not short_fall <= strobe_rise:
            problems.append(f"{label}: SAE_CAL rises at {strobe_rise} ps while SHORT is high")
        for signal, rise, fall in (("SHORT", short_rise, short_fall), ("SAE_CAL", strobe_rise, strobe_fall)):
            if fall - rise < period_ps:
                problems.append(f"{label}: {signal} high for {fall - rise} ps, less than a clock period")
        last_fall = strobe_fall
    if not cal_rise <= short_pulses[0][0]:
        problems.append("SHORT rises before CAL")
    if cal_fall is not None and cal_fall < last_fall:
        problems.append(f"CAL falls at {cal_fall} ps, before the last SAE_CAL pulse ends at {last_fall} ps")
    return problems


def edge_problems(events, clock_rises, reset_falls):
    """Output changes at any time but a rising clock edge or the assertion of reset."""
    allowed = set(clock_rises) | set(reset_falls)
    problems = []
    for name, changes in events.items():
        stray = [time for time, _ in changes[1:] if time not in allowed]
        if stray:
            problems.append(f"{name} changes at {stray[:3]} ps, off the clock edges")
    return problems


def short_with_strobe_problems(short, strobe, clock_rises):
    problems = []
    short_falls = [fall for _, fall in pulses(short, "SHORT") if fall is not None]
    strobe_rises = [rise for rise, _ in pulses(strobe, "SAE_CAL")]
    if not short_falls:
        return ["SHORT never falls"]
    if short_falls != strobe_rises:
        problems.append(f"SHORT falls at {short_falls} ps, SAE_CAL rises at {strobe_rises} ps")
    edges = set(clock_rises)
    for time in short_falls:
        if time not in edges:
            problems.append(f"SHORT falls at {time} ps, not at a clock edge")
    return problems


def precharge_problems(precharge, short, reset_ps, release_ps, period_ps):
    """Problems of the precharge request of one calibration, from its events opened at the reset."""
    found = pulses(precharge, "PRECHARGE")
    if len(found) != 1:
        return [f"PRECHARGE has {len(found)} high periods, not one"]
    rise, fall = found[0]
    problems = []
    if rise > reset_ps:
        problems.append(f"PRECHARGE rises at {rise} ps, after the reset at {reset_ps} ps")
    if fall is None:
        return problems + ["PRECHARGE never falls"]
    if fall - release_ps < period_ps:
        problems.append(f"PRECHARGE falls {fall - release_ps} ps after the reset release, less than a clock period")
    short_rises = [time for time, _ in pulses(short, "SHORT")]
    if not short_rises:
        problems.append("SHORT never rises")
    elif fall >= short_rises[0]:
        problems.append(f"PRECHARGE falls at {fall} ps, not before the first SHORT at {short_rises[0]} ps")
    return problems


def code_problems(codes, offsets_mv, step_mv):
    """Problems of the codes within the trim range, and of those beyond it."""
    if len(codes) != len(offsets_mv):
        raise ValueError(f"{len(codes)} codes for {len(offsets_mv)} offsets")
    inside, beyond = [], []
    for column, (code, offset) in enumerate(zip(codes, offsets_mv)):
        if not (isinstance(code, int) and 0 <= code < CODES):
            (inside if within_range(offset, step_mv) else beyond).append(f"column {column}: code {code!r} is unknown")
            continue
        ideal = ideal_code(offset, step_mv)
        if within_range(offset, step_mv):
            if abs(code - ideal) > 1:
                inside.append(f"column {column}: code {code} for {offset:+.1f} mV, ideal {ideal} at {step_mv} mV a code")
        elif code != ideal:
            beyond.append(f"column {column}: code {code} for {offset:+.1f} mV, beyond the range, not {ideal}")
    if not any(within_range(offset, step_mv) for offset in offsets_mv):
        inside.append("no planted offset lies within the trim range")
    if all(within_range(offset, step_mv) for offset in offsets_mv):
        beyond.append("no planted offset lies beyond the trim range")
    return inside, beyond


def busy_problems(release_ps, busy, limit_ns=BUSY_LIMIT_NS):
    busy_pulses = pulses(busy, "BUSY")
    if len(busy_pulses) != 1:
        return [f"BUSY has {len(busy_pulses)} high periods, not one"]
    rise, fall = busy_pulses[0]
    if rise > release_ps:
        return [f"BUSY rises at {rise} ps, after the reset release at {release_ps} ps"]
    if fall is None:
        return ["BUSY never falls"]
    if (fall - release_ps) / 1000.0 > limit_ns:
        return [f"BUSY falls {(fall - release_ps) / 1000.0:.1f} ns after the reset release"]
    return []


class Results:
    def __init__(self, path):
        self.path = Path(path)
        self.checks = json.loads(self.path.read_text()) if self.path.is_file() else {}

    def record(self, name, problems):
        if name not in CHECKS:
            raise ValueError(f"unknown check {name}")
        entry = self.checks.setdefault(name, {"runs": 0, "problems": []})
        entry["runs"] += 1
        entry["problems"].extend(problems)
        self.save()

    def figure(self, name, value):
        """Keep the largest value of a reported figure over the runs."""
        figures = self.checks.setdefault("figures", {})
        figures[name] = max(value, figures.get(name, value))
        self.save()

    def save(self):
        self.path.write_text(json.dumps(self.checks, indent=1))


def failed_checks(path):
    """(name, reason) of every check that failed or never ran."""
    path = Path(path)
    if not path.is_file():
        return [(name, "no result, the bench did not run") for name in CHECKS]
    recorded = json.loads(path.read_text())
    failed = []
    for name in CHECKS:
        entry = recorded.get(name)
        if not entry or entry.get("runs", 0) < 1:
            failed.append((name, "did not run"))
        elif entry["problems"]:
            failed.append((name, "; ".join(entry["problems"][:4])))
    for name in recorded:
        if name not in CHECKS and name != "figures":
            failed.append((name, "unknown check"))
    return failed
