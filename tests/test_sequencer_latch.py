import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.latch import CENTRE_CODE, Latch, ideal_code, search, within_range  # noqa: E402


def test_positive_offset_decides_one_at_equal_inputs_and_code_lowers_the_flip_point():
    latch = Latch(10.0, step_mv=2.5, half_step_mv=0.0)
    assert latch.flip_point_mv(CENTRE_CODE, calibrating=False) == pytest.approx(10.0)
    assert latch.flip_point_mv(20, calibrating=False) == pytest.approx(0.0)
    assert latch.flip_point_mv(0, calibrating=False) == pytest.approx(50.0)
    assert latch.decide(0.0, CENTRE_CODE, calibrating=False) == 1
    assert latch.decide(0.0, 21, calibrating=False) == 0
    assert latch.decide(12.0, CENTRE_CODE, calibrating=False) == 0


def test_negative_offset_decides_zero_and_ends_below_the_centre():
    latch = Latch(-10.0, step_mv=2.5)
    assert latch.decide(0.0, CENTRE_CODE, calibrating=True) == 0
    assert search(latch) == 12 == ideal_code(-10.0, 2.5)
    assert search(Latch(10.0, step_mv=2.5)) == 20


def test_half_step_moves_the_flip_point_up_only_in_calibration():
    latch = Latch(0.0, step_mv=2.6)
    assert latch.flip_point_mv(CENTRE_CODE, calibrating=True) == pytest.approx(1.3)
    assert latch.flip_point_mv(CENTRE_CODE, calibrating=False) == pytest.approx(0.0)


@pytest.mark.parametrize("step_mv", [2.2, 2.63, 2.8])
def test_search_lands_on_the_ideal_code_and_leaves_at_most_half_a_step(step_mv):
    for tenth in range(-400, 401, 7):
        offset = tenth / 10
        latch = Latch(offset, step_mv)
        code = search(latch)
        if within_range(offset, step_mv):
            assert abs(code - ideal_code(offset, step_mv)) <= 1
            assert abs(latch.flip_point_mv(code, calibrating=False)) <= 0.5 * step_mv + 1e-9
        else:
            assert code == (31 if offset > 0 else 0)


def test_range_and_saturation():
    assert within_range(30.0, 2.2) and within_range(-36.0, 2.2)
    assert not within_range(50.0, 2.8) and not within_range(-50.0, 2.8)
    assert ideal_code(50.0, 2.63) == 31 and ideal_code(-50.0, 2.63) == 0


def test_unknown_inputs_or_code_give_no_decision_and_bad_codes_fail():
    latch = Latch(3.0)
    assert latch.decide(None, 16, calibrating=True) is None
    assert latch.decide(0.0, None, calibrating=True) is None
    with pytest.raises(ValueError):
        latch.decide(0.0, 32, calibrating=False)
    with pytest.raises(ValueError):
        Latch(3.0, step_mv=-2.6)
