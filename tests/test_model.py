import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import column  # noqa: E402
from model import parameters  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"
LEVELS = [round(0.1 + 0.025 * k, 6) for k in range(41)]


def exponential(i0, slope_v):
    return [i0 * math.exp(v / slope_v) for v in LEVELS]


def record(i0=1e-14, slope_v=0.1, capacitance=1e-14, written=1.0, read=None, samples=None):
    """A parameter table whose leakage is all in the gate part, I0 exp(V/Vs), at constant C_SN."""
    cell = {"write_leakage": [1e-30] * len(LEVELS), "gate_leakage": exponential(i0, slope_v),
            "read_voltages": LEVELS, "read_current": read or [20e-6 * v for v in LEVELS]}
    return {"corner": "tt", "vdd": 1.2, "vref": 1.14, "kick_v": 0.0, "rbl_capacitance_f": 7.5e-14,
            "sense_time_s": 1.5e-9, "written_level_v": written, "voltages": LEVELS,
            "storage_capacitance_f": [capacitance] * len(LEVELS), "nominal": cell,
            "samples": samples or [cell, cell]}


def closed_form(i0, slope_v, capacitance, v_min, v_written):
    return capacitance * slope_v / i0 * (math.exp(-v_min / slope_v) - math.exp(-v_written / slope_v))


def test_exponential_leakage_decays_as_its_closed_form():
    loaded = parameters.parse(record())
    leak = column.leakage(loaded)
    found = column.retention_time(loaded.storage_capacitance, leak, 0.4, 1.0)
    assert found == pytest.approx(closed_form(1e-14, 0.1, 1e-14, 0.4, 1.0), rel=2e-3)


def test_twice_the_leakage_halves_the_retention():
    one = parameters.parse(record(i0=1e-14))
    two = parameters.parse(record(i0=2e-14))
    t_one = column.retention_time(one.storage_capacitance, column.leakage(one), 0.4, 1.0)
    t_two = column.retention_time(two.storage_capacitance, column.leakage(two), 0.4, 1.0)
    assert t_one / t_two == pytest.approx(2.0, rel=1e-3)


def test_readable_level_from_a_linear_read_current():
    loaded = parameters.parse(record())
    # 20 uA/V x V x 1.5 ns = 75 fF x 60 mV gives V = 0.15 V
    assert column.readable_level(loaded, loaded.nominal.read_current) == pytest.approx(0.15, abs=1e-6)
    # a 3 mV latch offset takes 3 mV more swing, so the level rises by 5%
    assert column.readable_level(loaded, loaded.nominal.read_current, 0.003) == pytest.approx(0.1575, abs=1e-6)


def test_cell_retention_runs_from_the_readable_level_to_the_written_one():
    loaded = parameters.parse(record())
    t, v_min = column.cell_retention(loaded)
    assert v_min == pytest.approx(0.15, abs=1e-6)
    assert t == pytest.approx(closed_form(1e-14, 0.1, 1e-14, 0.15, 1.0), rel=2e-3)


def test_readable_level_above_the_written_one_gives_zero_retention():
    weak = [1e-9 * v for v in LEVELS]
    loaded = parameters.parse(record(read=weak))
    t, v_min = column.cell_retention(loaded)
    assert v_min > loaded.written_level_v
    assert t == 0.0
    assert column.retention_time(loaded.storage_capacitance, column.leakage(loaded), 1.05, 1.0) == 0.0


def test_readable_level_below_the_sweep_raises():
    strong = [1e-3 for _ in LEVELS]
    loaded = parameters.parse(record(read=strong))
    with pytest.raises(ValueError, match="below"):
        column.cell_retention(loaded)


def test_leakage_that_charges_the_node_raises():
    table = record()
    table["nominal"]["gate_leakage"] = [1e-30] * len(LEVELS)
    table["nominal"]["write_leakage"] = [1e-30] * len(LEVELS)
    loaded = parameters.parse(table)
    loaded.nominal.gate_leakage.values[10] = -1e-12
    with pytest.raises(ValueError, match="not a positive current"):
        column.leakage(loaded)
    charging = parameters.Curve(LEVELS, [-1e-12] * len(LEVELS), False, "charging")
    with pytest.raises(ValueError, match="does not discharge"):
        column.retention_time(loaded.storage_capacitance, charging, 0.2, 1.0)


def test_worst_of_256_lies_near_minus_2_8_sigma():
    assert column.worst_of(0.0, 1.0) == pytest.approx(math.exp(-2.78), rel=0.01)
    assert column.worst_of(math.log(100.0), 0.0) == pytest.approx(100.0)


def test_wider_spread_gives_the_shorter_worst_cell_in_either_order():
    narrow = [90.0, 100.0, 110.0, 100.0]
    wide = [50.0, 100.0, 200.0, 100.0]
    for first, second in ((narrow, wide), (wide, narrow)):
        worst = [column.worst_of(*column.log_normal(values)) for values in (first, second)]
        assert (worst[0] < worst[1]) == (first is wide)
    assert column.log_normal(list(reversed(wide))) == pytest.approx(column.log_normal(wide))


def test_bit_error_rate_is_half_at_the_median_and_rises():
    mean, sigma = math.log(1e-3), 0.2
    assert column.bit_error_rate(mean, sigma, 1e-3) == pytest.approx(0.5)
    rates = [rate for _, rate in column.ber_table(mean, sigma, 1e-4, 1e-2)]
    assert rates == sorted(rates)
    assert rates[0] < 1e-20 and rates[-1] == pytest.approx(1.0)


def test_sample_spread_moves_the_worst_of_256():
    slow = record(i0=1e-14)
    fast = record(i0=3e-14)
    both = parameters.parse(dict(slow, samples=[slow["nominal"], fast["nominal"]]))
    prediction = column.predict(both, 0.0)
    times = prediction["times_s"]
    assert times[0] / times[1] == pytest.approx(3.0, rel=1e-3)
    assert prediction["worst_of_256_s"] < min(times)


def test_a_sample_that_holds_nothing_makes_the_worst_cell_zero():
    good = record()
    weak = record(read=[1e-9 * v for v in LEVELS])
    mixed = parameters.parse(dict(good, samples=[good["nominal"], weak["nominal"]]))
    assert column.predict(mixed, 0.0)["worst_of_256_s"] == 0.0


def test_saved_parameters_load_back(tmp_path):
    path = tmp_path / "parameters.json"
    parameters.save(record(), path)
    loaded = parameters.load(path)
    assert loaded.nominal.gate_leakage.at(0.5) == pytest.approx(1e-14 * math.exp(5), rel=1e-9)
    assert len(loaded.samples) == 2


def test_missing_parameter_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        parameters.load(tmp_path / "absent.json")


@pytest.mark.parametrize("case, message", [
    ("garbled.json", "Expecting"),
    ("no_samples.json", "no samples"),
    ("text_current.json", "not a finite number"),
    ("negative_leakage.json", "not a positive current"),
    ("short_capacitance.json", "voltages and"),
])
def test_bad_parameter_files_raise(case, message):
    with pytest.raises(parameters.ParameterError, match=message):
        parameters.load(CASES / case)


def test_a_level_outside_the_sweep_raises():
    loaded = parameters.parse(record())
    with pytest.raises(parameters.ParameterError, match="outside the sweep"):
        loaded.storage_capacitance.at(1.5)


def test_save_refuses_a_bad_table(tmp_path):
    table = record()
    table["vref"] = 1.3
    with pytest.raises(parameters.ParameterError, match="not below vdd"):
        parameters.save(table, tmp_path / "parameters.json")
    assert not (tmp_path / "parameters.json").exists()


def test_case_files_are_json_or_deliberately_not():
    for path in CASES.glob("*.json"):
        if path.name == "garbled.json":
            with pytest.raises(json.JSONDecodeError):
                json.loads(path.read_text())
        else:
            json.loads(path.read_text())


def test_refresh_for_a_rate_inverts_the_bit_error_rate():
    mean, sigma = math.log(1e-3), 0.2
    refresh = column.refresh_for_rate(mean, sigma, 1e-9)
    assert refresh < 1e-3
    assert column.bit_error_rate(mean, sigma, refresh) == pytest.approx(1e-9, rel=1e-6)
