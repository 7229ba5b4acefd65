import bisect
import json
import math
from dataclasses import dataclass
from pathlib import Path

SCALARS = ("corner", "vdd", "vref", "kick_v", "rbl_capacitance_f", "sense_time_s", "written_level_v")
CELL_CURVES = ("write_leakage", "gate_leakage", "read_current")


class ParameterError(ValueError):
    pass


class Curve:
    """A quantity against storage-node voltage, interpolated linearly or, for currents, in its logarithm."""

    def __init__(self, voltages, values, logarithmic=False, name="curve"):
        if len(voltages) != len(values) or len(voltages) < 2:
            raise ParameterError(f"{name}: {len(voltages)} voltages and {len(values)} values")
        for x in (*voltages, *values):
            if not isinstance(x, (int, float)) or isinstance(x, bool) or not math.isfinite(x):
                raise ParameterError(f"{name}: {x!r} is not a finite number")
        if any(b <= a for a, b in zip(voltages, voltages[1:])):
            raise ParameterError(f"{name}: voltages do not rise")
        if logarithmic and min(values) <= 0:
            raise ParameterError(f"{name}: {min(values):g} is not a positive current")
        self.voltages, self.values, self.logarithmic, self.name = list(voltages), list(values), logarithmic, name

    def at(self, v):
        if not self.voltages[0] - 1e-9 <= v <= self.voltages[-1] + 1e-9:
            raise ParameterError(f"{self.name}: {v:.4f} V lies outside the sweep "
                                 f"{self.voltages[0]:.3f} to {self.voltages[-1]:.3f} V")
        k = min(max(bisect.bisect_right(self.voltages, v) - 1, 0), len(self.voltages) - 2)
        (v0, v1), (y0, y1) = self.voltages[k:k + 2], self.values[k:k + 2]
        share = (v - v0) / (v1 - v0)
        if self.logarithmic:
            return math.exp(math.log(y0) + share * (math.log(y1) - math.log(y0)))
        return y0 + share * (y1 - y0)

    def plus(self, other):
        if other.voltages != self.voltages:
            raise ParameterError(f"{self.name} and {other.name} are swept at different voltages")
        return Curve(self.voltages, [a + b for a, b in zip(self.values, other.values)], self.logarithmic,
                     f"{self.name} + {other.name}")

    def solve(self, target):
        """Lowest voltage at which a rising curve reaches target; the first voltage if it starts above,
        +inf if it never does."""
        if self.values[0] >= target:
            return self.voltages[0]
        for k in range(len(self.values) - 1):
            y0, y1 = self.values[k], self.values[k + 1]
            if y1 >= target:
                if self.logarithmic:
                    share = (math.log(target) - math.log(y0)) / (math.log(y1) - math.log(y0))
                else:
                    share = (target - y0) / (y1 - y0)
                return self.voltages[k] + share * (self.voltages[k + 1] - self.voltages[k])
        return math.inf


@dataclass
class Cell:
    write_leakage: Curve
    gate_leakage: Curve
    read_current: Curve


@dataclass
class Parameters:
    corner: str
    vdd: float
    vref: float
    kick_v: float
    rbl_capacitance_f: float
    sense_time_s: float
    written_level_v: float
    storage_capacitance: Curve
    nominal: Cell
    samples: list


def cell(record, voltages, name):
    if not isinstance(record, dict):
        raise ParameterError(f"{name} is not a table")
    missing = [key for key in (*CELL_CURVES, "read_voltages") if key not in record]
    if missing:
        raise ParameterError(f"{name}: no {', '.join(missing)}")
    # The read current starts from about zero, where its logarithm is no guide.
    return Cell(Curve(voltages, record["write_leakage"], True, f"{name} write_leakage"),
                Curve(voltages, record["gate_leakage"], True, f"{name} gate_leakage"),
                Curve(record["read_voltages"], record["read_current"], False, f"{name} read_current"))


def parse(record):
    if not isinstance(record, dict):
        raise ParameterError("the parameters are not a table")
    missing = [key for key in (*SCALARS, "voltages", "storage_capacitance_f", "nominal", "samples")
               if key not in record]
    if missing:
        raise ParameterError(f"no {', '.join(missing)}")
    scalars = {}
    for key in SCALARS[1:]:
        value = record[key]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ParameterError(f"{key} = {value!r} is not a finite number")
        scalars[key] = float(value)
    for key in ("vdd", "rbl_capacitance_f", "sense_time_s", "written_level_v"):
        if scalars[key] <= 0:
            raise ParameterError(f"{key} = {scalars[key]:g} must be positive")
    if not scalars["vref"] < scalars["vdd"]:
        raise ParameterError(f"vref {scalars['vref']:g} V is not below vdd {scalars['vdd']:g} V")
    voltages = record["voltages"]
    capacitance = Curve(voltages, record["storage_capacitance_f"], False, "storage_capacitance_f")
    if min(capacitance.values) <= 0:
        raise ParameterError("storage_capacitance_f has a value that is not positive")
    samples = record["samples"]
    if not isinstance(samples, list) or len(samples) < 2:
        raise ParameterError("fewer than two mismatch samples")
    return Parameters(str(record["corner"]), **scalars, storage_capacitance=capacitance,
                      nominal=cell(record["nominal"], voltages, "nominal"),
                      samples=[cell(s, voltages, f"sample {k + 1}") for k, s in enumerate(samples)])


def load(path):
    """Parameters from a JSON file; a missing file, bad JSON or a missing or bad entry raises."""
    try:
        record = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: {error}") from error
    return parse(record)


def save(record, path):
    parse(record)
    Path(path).write_text(json.dumps(record, indent=1) + "\n")
