import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import offset_decks  # noqa: E402
import offset_figures  # noqa: E402

SCRIPT = Path(offset_figures.__file__)


def calibration_records(offset_mv, step_mv=2.6, kind="calibration"):
    """The five strobes of a search on a latch whose flip point at the mid code is offset_mv; a strobe
    reads a one while the input lies below the flip point."""
    lines, code = [], 0
    for bit in (16, 8, 4, 2, 1):
        trial = code + bit
        decision = int(0.5 < offset_mv - (trial - 16) * step_mv)
        lines.append(f"record {kind} {trial} {decision} 1 0.5 0")
        if decision:
            code = trial
    return lines, code


def search_records(kind, code, flip_mv, resolution_mv):
    below, above = flip_mv - 0.45 * resolution_mv, flip_mv + 0.45 * resolution_mv
    return [f"record {kind} {code} 1 1 {flip_mv - 3:.3f} -0.4",
            f"record {kind} {code} 0 1 {flip_mv + 3:.3f} -0.4",
            f"record {kind} {code} 1 1 {below:.3f} -0.4",
            f"record {kind} {code} 0 1 {above:.3f} -0.4"]


def offset_log(trimmed_mv, untrimmed_mv=-7.0, residual=True):
    lines, code = calibration_records(untrimmed_mv)
    lines.append(f"trim_code = {code}")
    if residual:
        lines.append(f"residual {code} 0.3")
    lines += search_records("trimmed", code, trimmed_mv, 0.2)
    lines += search_records("untrimmed", 16, untrimmed_mv, 0.5)
    return "\n".join(lines) + "\n", code


def run_script(tmp_path, text, *kind):
    (tmp_path / "run.log").write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), *kind], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})


def printed(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.strip().splitlines())}


def test_offset_known_answer(tmp_path):
    text, code = offset_log(1.2)
    result = run_script(tmp_path, text)
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["final_code"] == code == 13
    assert values["offset_trimmed_mv"] == pytest.approx(1.2, abs=0.01)
    assert values["offset_untrimmed_mv"] == pytest.approx(-7.0, abs=0.01)
    assert values["short_residual_mv"] == pytest.approx(0.3)
    assert values["release_step_mv"] == pytest.approx(-0.4)


def test_negative_offset_keeps_its_sign_beside_the_magnitude():
    text, _ = offset_log(-1.7)
    values = offset_figures.offset_figures(text)
    assert values["offset_trimmed_mv"] == pytest.approx(1.7, abs=0.01)
    assert values["offset_trimmed_signed_mv"] == pytest.approx(-1.7, abs=0.01)


def test_swapped_decisions_fail():
    text, _ = offset_log(1.2)
    swapped = []
    for line in text.splitlines():
        fields = line.split()
        if fields[0] == "record" and fields[1] == "trimmed":
            fields[3] = str(1 - int(fields[3]))
        swapped.append(" ".join(fields))
    with pytest.raises(offset_figures.RecordError, match="one above a zero"):
        offset_figures.offset_figures("\n".join(swapped))


def test_calibration_out_of_order_fails():
    text, _ = offset_log(1.2)
    text = text.replace("record calibration 8 ", "record calibration 9 ", 1)
    with pytest.raises(offset_figures.RecordError, match="trial"):
        offset_figures.offset_figures(text)


def test_wide_bracket_fails():
    lines, code = calibration_records(0.0)
    lines += [f"residual {code} 0.1"]
    lines += [f"record trimmed {code} 1 1 -1.0 0", f"record trimmed {code} 0 1 1.0 0"]
    lines += search_records("untrimmed", 16, 0.0, 0.5)
    with pytest.raises(offset_figures.RecordError, match="wide"):
        offset_figures.offset_figures("\n".join(lines))


def test_strobe_left_between_the_rails_is_the_flip_point():
    text, _ = offset_log(1.2)
    text += "record trimmed 13 1 0 1.23 -0.4\n"
    assert offset_figures.offset_figures(text)["offset_trimmed_mv"] == pytest.approx(1.23)


def test_strobe_left_between_the_rails_away_from_the_flip_fails():
    text, _ = offset_log(1.2)
    text += "record trimmed 13 1 0 4.0 -0.4\n"
    with pytest.raises(offset_figures.RecordError, match="between the rails"):
        offset_figures.offset_figures(text)


@pytest.mark.parametrize("drop", ["residual", "untrimmed", "calibration"])
def test_missing_records_fail(tmp_path, drop):
    text, _ = offset_log(1.2)
    text = "\n".join(line for line in text.splitlines() if drop not in line)
    result = run_script(tmp_path, text)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0


def test_garbled_record_fails():
    text, _ = offset_log(1.2)
    with pytest.raises(offset_figures.RecordError, match="garbled"):
        offset_figures.offset_figures(text + "record trimmed 13 1 1 nan-ish 0\n")


def test_offset_deck_reads_against_the_reference_pin_with_fifteen_more_columns():
    deck = offset_decks.deck("offset")
    assert "meas tran reference find v(vref) at=$&before" in deck
    assert "inn_local" not in deck
    assert "fothers" not in deck
    assert "xvref_local 0 vref_others 0 0 sg13_lv_nmos" in deck
    assert "xsae_load_n 0 sae 0 0 sg13_lv_nmos w=408u" in deck
    assert "vref vref_source 0 {vdd-0.06}" in deck
    assert "sa_strongarm" not in deck


def test_offset_deck_takes_the_strips_first_and_the_decoder_strobe():
    deck = offset_decks.deck("offset")
    lines = deck.splitlines()
    assert offset_decks.STRIPS_INCLUDE in lines
    devices = [line for line in lines if line.startswith(("x", "X"))]
    assert devices[0].startswith("xcolumn ")
    column = lines[lines.index(devices[0]) + 2]
    assert column.endswith("vref q vdd 0 gc_column_strips")
    decoder = (Path(offset_decks.__file__).parent.parent / "cells" / "gc_decoder.spice").read_text()
    drive = next(line for line in decoder.splitlines() if line.startswith("xstrobe_drive "))
    sizes = [word for word in drive.split("$")[0].split() if "=" in word]
    assert any(line.startswith("xstrobe_drive decoder_strobe_late_n sae vdd 0 gc_decoder_inv " + " ".join(sizes))
               for line in lines)
    assert "xstrobe sae_host decoder_cal_n sae_cal decoder_short_n decoder_strobe_n vdd 0 gc_decoder_aoi22" in deck
    assert "csae " not in deck and "cdrop" not in deck


def test_offset_deck_holds_the_bit_line_until_before_the_strobe():
    deck = offset_decks.deck("offset")
    assert "shold hold_source xcolumn.rbl hold_gate 0 hold_switch" in deck
    hold = next(line for line in deck.splitlines() if line.startswith("alter @vhold_gate[pwl]") and "$&level" in line)
    strobe = next(line for line in deck.splitlines() if line.startswith("alter @vsae[pwl]") and "1.15n" in line)
    assert "1.00n 0 ]" in hold and "0.30n $&level" in hold
    assert strobe.endswith("1.25n 0 ]")
    assert "alter vhold dc = $&held" in deck
    # SAE_CAL rises as the short opens, as the sequencer drives both on one clock edge
    assert "alter @vshort[pwl] = [ 0 $&level 0.10n $&level 0.20n 0 ]" in deck
    assert "alter @vsae_cal[pwl] = [ 0 0 0.10n 0 0.20n $&level ]" in deck


def test_decoder_strobe_refuses_a_decoder_without_its_taper(monkeypatch, tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "gc_decoder.spice").write_text("xstrobe SAE cal_n SAE_CAL short_n strobe_n VDD VSS gc_decoder_aoi22\n")
    monkeypatch.setattr(offset_decks, "HERE", tmp_path / "benches")
    with pytest.raises(ValueError, match="xstrobe_drive"):
        offset_decks.decoder_strobe()


def test_sixteen_deck_has_fifteen_real_latches():
    deck = offset_decks.deck("sixteen")
    assert sum(line.startswith("xother") and line.endswith("sa_strongarm")
               for line in deck.splitlines()) == 15


def test_plant_shifts_the_input_device():
    assert "xinp.nsg13_lv_nmos[delvto] = 0.004000" in offset_decks.deck("offset", plant_mv=4)


def test_committed_decks_are_generated():
    for variant, name in offset_decks.DECKS.items():
        assert (offset_decks.HERE / name).read_text() == offset_decks.deck(variant), name
