"""Short tests of the production trim procedure."""
import math

import pytest

from ladlux.trim import CODES, NOMINAL_SENSITIVE, RESET_CODE, STEP, TrimError, trim

NOMINAL = NOMINAL_SENSITIVE


def geometric_part(centre, ratio=1 + STEP):
    """A part whose transimpedance is multiplied by ratio at each code and reads nominal at code centre."""
    return lambda code: NOMINAL * ratio ** (code - centre)


def recording(measure):
    """measure, and the list of codes that it has read."""
    codes = []

    def read(code):
        codes.append(code)
        return measure(code)
    return read, codes


def table_part(errors_pct, default_step_pct=1.0):
    """A part given by its error at a few codes, linear elsewhere around them."""
    known = sorted(errors_pct)

    def measure(code):
        if code in errors_pct:
            return NOMINAL * (1 + errors_pct[code] / 100)
        nearest = min(known, key=lambda item: abs(item - code))
        return NOMINAL * (1 + (errors_pct[nearest] + default_step_pct * (code - nearest)) / 100)
    return measure


def quiet(message):
    pass


def test_known_code_is_found():
    print("trim: nominal exactly at code 20")
    result = trim(geometric_part(20), log=quiet)
    assert result.code == 20
    assert abs(result.error_pct) < 1e-9


def test_known_code_below_reset_code():
    print("trim: nominal exactly at code 4")
    assert trim(geometric_part(4), log=quiet).code == 4


def test_table_follows_the_geometric_law():
    print("trim: the table predicts a far code at once")
    # From the reset code the error is -17.5%, which a linear table of the same
    # step would put at code 27; the geometric table predicts code 28.
    measure, codes = recording(geometric_part(28.3))
    result = trim(measure, log=quiet)
    assert result.code == 28
    assert sorted(set(codes)) == [RESET_CODE, 28, 29]
    measure, codes = recording(geometric_part(2.3))
    assert trim(measure, log=quiet).code == 2
    assert sorted(set(codes)) == [2, 3, RESET_CODE]


def test_reset_code_is_where_the_search_starts():
    print("trim: the first reading is at the reset code")
    measure, codes = recording(geometric_part(RESET_CODE + 0.2))
    assert trim(measure, log=quiet).code == RESET_CODE
    assert codes[0] == RESET_CODE
    assert 0 < RESET_CODE < CODES - 1


def test_closer_code_kept_when_lower_code_is_closer():
    result = trim(table_part({16: -0.3, 17: 0.8}), log=quiet)
    assert result.code == 16
    assert result.error_pct == pytest.approx(-0.3)


def test_closer_code_kept_when_upper_code_is_closer():
    result = trim(table_part({16: -0.8, 17: 0.3}), log=quiet)
    assert result.code == 17
    assert result.error_pct == pytest.approx(0.3)


def test_closer_code_kept_stepping_down_both_orders():
    assert trim(table_part({8: -0.3, 9: 0.8}), log=quiet).code == 8
    assert trim(table_part({8: -0.8, 9: 0.3}), log=quiet).code == 9


def test_unreadable_measurement_fails():
    with pytest.raises(TrimError):
        trim(lambda code: math.nan, log=quiet)
    with pytest.raises(TrimError):
        trim(lambda code: "garbled", log=quiet)
    with pytest.raises(TrimError):
        trim(lambda code: None, log=quiet)


def test_unreadable_measurement_during_search_fails():
    print("trim: a bad reading after the first one")
    good = geometric_part(20.4)
    # the table predicts code 20 from the reset code, and the search then reads 21
    for broken in (20, 21):
        with pytest.raises(TrimError):
            trim(lambda code: math.inf if code == broken else good(code), log=quiet)


def test_search_recovers_from_a_short_prediction():
    print("trim: a part whose step is smaller than the table's")
    # steps of 0.6% per code: the table predicts too few codes
    measure, codes = recording(geometric_part(25, ratio=1.006))
    assert trim(measure, log=quiet).code == 25
    assert min(codes[1:]) < 25


def test_search_recovers_from_an_overshooting_prediction():
    print("trim: a part whose step is larger than the table's")
    # steps of 2.2% per code: the table predicts past the target
    measure, codes = recording(geometric_part(17, ratio=1.022))
    result = trim(measure, log=quiet)
    assert result.code == 17
    assert abs(result.error_pct) < 1e-9
    assert max(codes) > 17


def test_implausible_reading_fails():
    # half the nominal gain looks like a missing factor of 2
    with pytest.raises(TrimError):
        trim(lambda code: 0.5 * NOMINAL, log=quiet)
    with pytest.raises(TrimError):
        trim(lambda code: 2.0 * NOMINAL, log=quiet)


def test_disagreeing_repeats_fail():
    calls = []

    def measure(code):
        calls.append(code)
        return NOMINAL * (1.0 if len(calls) % 2 else 1.01)
    with pytest.raises(TrimError):
        trim(measure, log=quiet)


def test_end_of_range_part_fails():
    # code 31 still reads 5% low
    measure = table_part({31: -5.0}, default_step_pct=1.0)
    with pytest.raises(TrimError):
        trim(measure, log=quiet)


def test_end_of_range_part_fails_at_code_zero():
    measure = table_part({0: 4.0}, default_step_pct=1.0)
    with pytest.raises(TrimError):
        trim(measure, log=quiet)


def test_end_code_within_guard_passes():
    # The target lies beyond code 31, but 0.8% is inside the guard.
    result = trim(table_part({31: -0.8}, default_step_pct=1.0), log=quiet)
    assert result.code == 31
    result = trim(table_part({0: 1.2}, default_step_pct=1.0), log=quiet)
    assert result.code == 0


def test_kept_error_above_guard_fails():
    # a coarse step leaves 1.6% on both sides of the target
    with pytest.raises(TrimError):
        trim(table_part({13: -1.6, 14: 1.6}, default_step_pct=3.2), log=quiet)


def test_swapped_law_fails():
    print("trim: a law that falls with the code")
    # the search moves away from nominal
    with pytest.raises(TrimError):
        trim(geometric_part(RESET_CODE + 5, ratio=1 / (1 + STEP)), log=quiet)
