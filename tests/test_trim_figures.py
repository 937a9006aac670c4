"""Short tests of the trim bench's sweep figures."""
import math

import pytest

from ladlux.bench import NOMINAL_FAST, trim_figures
from ladlux.trim import NOMINAL_SENSITIVE, RESET_CODE

RATIO = 1.0145
STILL = (0.0, 0.0)


def law(nominal, centre=RESET_CODE, scale=1.0, ratio=RATIO):
    """A geometric law that reads nominal times scale at the code centre."""
    return [nominal * scale * ratio ** (code - centre) for code in range(32)]


def figures_of(sensitive=None, fast=None, kept=RESET_CODE, drift_sensitive=STILL, drift_fast=STILL):
    sensitive = law(NOMINAL_SENSITIVE) if sensitive is None else sensitive
    fast = law(NOMINAL_FAST) if fast is None else fast
    return trim_figures(sensitive, fast, kept, drift_sensitive, drift_fast)


# Known answers
def test_known_law_gives_known_figures():
    print("trim figures: geometric law centred on the reset code")
    figures = figures_of(drift_sensitive=(-0.011, 0.010), drift_fast=(0.004, -0.006))
    assert figures["step_max_pct"] == pytest.approx(1.45)
    assert figures["error_sensitive_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["untrimmed_fast_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["range_ratio_pct"] == pytest.approx(0.0, abs=1e-9)
    # the sensitive drift keeps its own figures, and each range has its own gain drift
    assert figures["drift_cold_pct"] == pytest.approx(-1.1)
    assert figures["drift_hot_pct"] == pytest.approx(1.0)
    assert figures["gain_drift_cold_pct"] == pytest.approx((-1.1, 0.4))
    assert figures["gain_drift_hot_pct"] == pytest.approx((1.0, -0.6))
    # code 0 lies 1 - 1.0145^-13 below nominal, code 31 1.0145^18 - 1 above
    assert figures["span_margin_pct"] == pytest.approx(100 * (1 - RATIO ** -RESET_CODE))


def test_step_is_relative_to_the_code_below_at_every_scale():
    print("trim figures: the step of a geometric law does not follow the part's scale")
    for scale in (0.8, 1.0, 1.2):
        sensitive = law(NOMINAL_SENSITIVE, scale=scale)
        fast = law(NOMINAL_FAST, scale=scale)
        assert figures_of(sensitive, fast)["step_max_pct"] == pytest.approx(1.45)


def test_kept_error_is_read_at_the_kept_code():
    print("trim figures: error at the kept code, untrimmed error at the reset code")
    sensitive = law(NOMINAL_SENSITIVE, centre=20)
    fast = law(NOMINAL_FAST, centre=20)
    figures = figures_of(sensitive, fast, kept=20)
    assert figures["error_sensitive_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["untrimmed_sensitive_pct"] == pytest.approx(100 * (RATIO ** (RESET_CODE - 20) - 1))
    assert figures["untrimmed_fast_pct"] < 0


def test_signed_errors_keep_their_sign():
    print("trim figures: signs of the untrimmed errors")
    sensitive = law(NOMINAL_SENSITIVE, scale=1.02)
    fast = law(NOMINAL_FAST, scale=0.97)
    figures = figures_of(sensitive, fast)
    assert figures["untrimmed_sensitive_pct"] == pytest.approx(2.0)
    assert figures["untrimmed_fast_pct"] == pytest.approx(-3.0)
    assert figures["error_sensitive_pct"] == pytest.approx(2.0)
    assert figures["error_fast_pct"] == pytest.approx(3.0)
    assert figures["range_ratio_pct"] == pytest.approx(100 * (1 - 0.97 / 1.02))


# A worst value picked from unequal values, in both orders
def test_largest_step_is_found_in_either_range():
    print("trim figures: largest step in either range")
    sensitive = law(NOMINAL_SENSITIVE)
    sensitive[21] = sensitive[20] * 1.0212
    fast = law(NOMINAL_FAST)
    fast[6] = fast[5] * 1.0192
    assert figures_of(sensitive, fast)["step_max_pct"] == pytest.approx(2.12)
    sensitive = law(NOMINAL_SENSITIVE)
    sensitive[21] = sensitive[20] * 1.0192
    fast = law(NOMINAL_FAST)
    fast[6] = fast[5] * 1.0212
    assert figures_of(sensitive, fast)["step_max_pct"] == pytest.approx(2.12)


def test_falling_step_and_both_edges_count():
    print("trim figures: a falling step and the steps at codes 0 and 31")
    sensitive = law(NOMINAL_SENSITIVE)
    sensitive[0] = sensitive[1] / 0.98
    assert figures_of(sensitive)["step_max_pct"] == pytest.approx(2.0)
    sensitive = law(NOMINAL_SENSITIVE)
    sensitive[31] = sensitive[30] * 1.03
    assert figures_of(sensitive)["step_max_pct"] == pytest.approx(3.0)


def test_span_margin_takes_the_closer_end():
    print("trim figures: span margin at either end, in either range")
    # a part reading high: code 0 only 0.5% below nominal
    sensitive = law(NOMINAL_SENSITIVE, centre=0, scale=0.995)
    assert figures_of(sensitive, kept=0)["span_margin_pct"] == pytest.approx(0.5)
    # a part reading low: code 31 only 0.5% above nominal
    sensitive = law(NOMINAL_SENSITIVE, centre=31, scale=1.005)
    assert figures_of(sensitive, kept=31)["span_margin_pct"] == pytest.approx(0.5)
    # the fast range closer than the sensitive one
    fast = law(NOMINAL_FAST, centre=31, scale=1.007)
    sensitive = law(NOMINAL_SENSITIVE, centre=31, scale=1.009)
    assert figures_of(sensitive, fast, kept=31)["span_margin_pct"] == pytest.approx(0.7)


# Missing or garbled input
def test_missing_or_garbled_sweep_fails():
    print("trim figures: short, unreadable or non-positive sweeps")
    with pytest.raises(ValueError):
        figures_of(law(NOMINAL_SENSITIVE)[:31])
    with pytest.raises(ValueError):
        figures_of(fast=law(NOMINAL_FAST) + [NOMINAL_FAST])
    for bad in (math.nan, math.inf, None, "100k", 0.0, -NOMINAL_SENSITIVE):
        broken = law(NOMINAL_SENSITIVE)
        broken[7] = bad
        with pytest.raises(ValueError):
            figures_of(broken)


def test_kept_code_out_of_range_fails():
    print("trim figures: kept code outside 0 to 31")
    for kept in (-1, 32, 13.0, None, True):
        with pytest.raises(ValueError):
            figures_of(kept=kept)


def test_missing_or_garbled_drift_fails():
    print("trim figures: drift missing a temperature or unreadable")
    for drift in ((-0.01,), (-0.01, 0.01, 0.0), None, -0.01, (math.nan, 0.01), (-0.01, "hot")):
        with pytest.raises(ValueError):
            figures_of(drift_sensitive=drift)
        with pytest.raises(ValueError):
            figures_of(drift_fast=drift)
