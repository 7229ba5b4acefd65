import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import offset_decks  # noqa: E402
import offset_figures  # noqa: E402
from test_offset_figures import calibration_records, search_records  # noqa: E402


def drift_log(cold_reads, hot_reads):
    lines = []
    for tag, reads in (("cold", cold_reads), ("hot", hot_reads)):
        calibration, code = calibration_records(-4.0, kind=f"calibration_{tag}")
        lines += calibration
        calibrated = -40 if tag == "cold" else 125
        for temperature, offset in zip(offset_decks.DRIFT_TEMPERATURES[calibrated], reads):
            lines += search_records(f"held_{tag}_{temperature:g}", code, offset, 0.25)
    return "\n".join(lines) + "\n"


def test_drift_known_answer():
    values = offset_figures.drift_figures(drift_log((0.5, 1.5, 2.5), (-0.4, -1.0, -1.6)))
    assert values["change_cold_mv"] == pytest.approx(2.0, abs=0.01)
    assert values["change_hot_mv"] == pytest.approx(-1.2, abs=0.01)
    assert values["offset_cold_at_125_mv"] == pytest.approx(2.5, abs=0.01)
    assert values["span_cold_c"] == pytest.approx(165)
    assert values["span_hot_c"] == pytest.approx(165)


def test_span_ends_where_the_held_offset_reaches_the_limit():
    values = offset_figures.drift_figures(drift_log((1.0, 2.0, 5.0), (0.0, -2.0, -4.0)))
    assert values["span_cold_c"] == pytest.approx(82.5 + 82.5 / 3, abs=0.5)
    assert values["span_hot_c"] == pytest.approx(82.5 * 1.5, abs=0.5)


def test_code_not_held_fails():
    text = drift_log((0.5, 1.5, 2.5), (-0.4, -1.0, -1.6))
    _, code = calibration_records(-4.0)
    text = text.replace(f"record held_cold_125 {code} ", f"record held_cold_125 {code + 1} ")
    with pytest.raises(offset_figures.RecordError):
        offset_figures.drift_figures(text)


def test_missing_temperature_fails():
    text = drift_log((0.5, 1.5, 2.5), (-0.4, -1.0, -1.6))
    text = "\n".join(line for line in text.splitlines() if "held_hot_-40" not in line)
    with pytest.raises(offset_figures.RecordError, match="no hot -40 strobes"):
        offset_figures.drift_figures(text)


def test_drift_deck_changes_temperature_with_the_code_held():
    deck = offset_decks.deck("drift")
    assert deck.index("option temp=-40") < deck.index("option temp=125")
    assert deck.count("let code = final_code") == 2


def test_drift_configuration_adds_reported_rows_at_three_processes():
    text = offset_decks.drift_configuration('include = "signoff/gaincell.limits.toml"\n')
    assert text.startswith('name = "drift"\n')
    assert text.count("samples = 40") == len(offset_decks.DRIFT_ROWS)
    assert 'corners = ["tt", "ss_cold", "ff_hot"]' in text
