"""Short tests of the model bench's fits, eye and figures."""
import math

import numpy as np
import pytest

from ladlux.model import (BIT_RATE, bandwidth_error_pct, eye_figures, fit_one_pole, fit_two_pole,
                          fit_zero_pole_pair, minus_3db, prbs7)

FREQUENCY = np.logspace(3, 9, 481)
S = 2j * math.pi * FREQUENCY


def zero_pole_pair(h0, fz, fp, q):
    wz, wp = 2 * math.pi * fz, 2 * math.pi * fp
    return h0 * (1 + S / wz) / (1 + S / (q * wp) + (S / wp) ** 2)


def two_pole(z0, fn, zeta):
    wn = 2 * math.pi * fn
    return z0 / (1 + 2 * zeta * S / wn + (S / wn) ** 2)


def test_zero_pole_pair_is_recovered():
    h0, fz, fp, q = fit_zero_pole_pair(FREQUENCY, zero_pole_pair(-0.98, 30e6, 43e6, 0.69))
    assert h0 == pytest.approx(-0.98, rel=1e-6)
    assert fz == pytest.approx(30e6, rel=1e-3)
    assert fp == pytest.approx(43e6, rel=1e-3)
    assert q == pytest.approx(0.69, rel=1e-3)


def test_zero_pole_pair_rejects_a_missing_or_broken_curve():
    with pytest.raises(ValueError):
        fit_zero_pole_pair(FREQUENCY[:5], zero_pole_pair(1, 30e6, 43e6, 0.7)[:5])
    gain = zero_pole_pair(1, 30e6, 43e6, 0.7)
    gain[100] = np.nan
    with pytest.raises(ValueError):
        fit_zero_pole_pair(FREQUENCY, gain)
    # a gain that rises like a zero alone has no stable pole pair
    with pytest.raises(ValueError):
        fit_zero_pole_pair(FREQUENCY, 1 + S / (2 * math.pi * 30e6))


@pytest.mark.parametrize("fn, zeta", [(14e6, 0.74), (80e6, 1.07), (45e6, 0.64)])
def test_two_pole_is_recovered(fn, zeta):
    curve = two_pole(-5e3, fn, zeta)
    z0, found_fn, found_zeta = fit_two_pole(FREQUENCY, curve, minus_3db(FREQUENCY, curve))
    assert z0 == pytest.approx(-5e3, rel=1e-6)
    assert found_fn == pytest.approx(fn, rel=0.01)
    assert found_zeta == pytest.approx(zeta, rel=0.01)


def test_two_pole_fails_outside_its_search():
    # a single pole a decade above the stated corner has no pair within the search
    curve = 1 / (1 + S / (2 * math.pi * 1e9))
    with pytest.raises(ValueError):
        fit_two_pole(FREQUENCY, curve, 1e6)


def test_one_pole_is_recovered():
    gain, pole = fit_one_pole(FREQUENCY, 0.987 / (1 + S / (2 * math.pi * 200e6)))
    assert gain == pytest.approx(0.987, rel=1e-6)
    assert pole == pytest.approx(200e6, rel=0.05)


def test_minus_3db_of_a_known_pole():
    assert minus_3db(FREQUENCY, 1 / (1 + S / (2 * math.pi * 10e6))) == pytest.approx(10e6, rel=0.03)
    with pytest.raises(ValueError):
        minus_3db(FREQUENCY, np.ones(len(FREQUENCY)))


def test_bandwidth_error_in_both_orders():
    assert bandwidth_error_pct(55e6, 50e6) == pytest.approx(10.0)
    assert bandwidth_error_pct(45e6, 50e6) == pytest.approx(10.0)
    assert bandwidth_error_pct(50e6, 55e6) == pytest.approx(100 * (1 - 50 / 55))
    with pytest.raises(ValueError):
        bandwidth_error_pct(float("nan"), 50e6)
    with pytest.raises(ValueError):
        bandwidth_error_pct(50e6, 0)


def test_prbs7_repeats_every_127_bits_with_64_ones():
    bits = prbs7(254, state=7)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    with pytest.raises(ValueError):
        prbs7(10, state=0)


def square_record(bits, unit, delay, swing):
    times = np.arange(0, len(bits) * unit + delay, unit / 100)
    index = np.clip(((times - delay) // unit).astype(int), 0, len(bits) - 1)
    return times, np.where(np.array(bits)[index] == 1, swing / 2, -swing / 2)


def test_eye_of_a_clean_record_is_fully_open():
    bits = prbs7(254, state=7)
    unit = 1 / BIT_RATE
    times, record = square_record(bits, unit, 0.3 * unit, 0.1)
    height, width = eye_figures(times, record, bits, unit, skip_bits=127)
    assert height == pytest.approx(0.1)
    assert width > 0.9


def test_eye_closes_on_a_swapped_sign_or_a_shifted_pattern():
    bits = prbs7(254, state=7)
    unit = 1 / BIT_RATE
    times, record = square_record(bits, unit, 0.3 * unit, 0.1)
    height, width = eye_figures(times, -record, bits, unit, skip_bits=127)
    assert height < 0 and width == 0
    shifted = bits[5:] + bits[:5]
    times, record = square_record(shifted, unit, 0.3 * unit, 0.1)
    height, _ = eye_figures(times, record, bits, unit, skip_bits=127)
    assert height < 0


def test_eye_rejects_a_missing_record():
    bits = prbs7(254, state=7)
    with pytest.raises(ValueError):
        eye_figures([], [], bits, 1 / BIT_RATE, skip_bits=127)
    with pytest.raises(ValueError):
        eye_figures(np.arange(20.0), np.full(20, np.nan), bits, 1 / BIT_RATE, skip_bits=127)
