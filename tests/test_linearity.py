import numpy as np
import pytest

from filadder import linearity


def test_ramp_with_known_dnl():
    steps = np.ones(15)
    steps[4] = 1.5
    steps[9] = 0.5
    levels = np.concatenate([[0.0], np.cumsum(steps)])
    dnl, inl, lsb = linearity.dnl_inl(levels)
    assert lsb == pytest.approx(1.0)
    assert dnl[4] == pytest.approx(0.5)
    assert dnl[9] == pytest.approx(-0.5)
    assert np.delete(dnl, [4, 9]) == pytest.approx(0.0)
    assert inl[5:10] == pytest.approx(0.5)
    assert inl[10] == pytest.approx(0.0)


def test_end_point_line_removes_gain():
    levels = 2.0 * np.arange(16) + 3.0
    dnl, inl, lsb = linearity.dnl_inl(levels)
    assert lsb == pytest.approx(2.0)
    assert np.abs(dnl).max() < 1e-12
    assert np.abs(inl).max() < 1e-12


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_largest_magnitude_in_either_order(order):
    values = np.array([0.1, -0.45, 0.3, 0.44])[::order]
    value, index = linearity.worst(values)
    assert value == pytest.approx(-0.45)
    assert values[index] == value


@pytest.mark.parametrize("order", [1, -1])
def test_worst_keeps_the_sign(order):
    values = np.array([-0.2, 0.7, -0.69])[::order]
    assert linearity.worst(values)[0] == pytest.approx(0.7)


def test_ladder_figures_from_a_short_msb():
    weights = np.array([1, 2, 4, 8, 16, 32, 64, 128, 256, 512], dtype=float)
    weights[9] -= 1.0
    figures = linearity.ladder_figures(weights, ideal_lsb=1.0)
    lsb = weights.sum() / 1023
    assert figures["dnl_worst_code"] == 511
    assert figures["dnl_worst_lsb"] == pytest.approx((weights[9] - weights[:9].sum()) / lsb - 1)
    assert figures["dnl_worst_lsb"] < -0.9


def test_levels_from_weights_is_binary():
    levels = linearity.levels_from_weights([1, 2, 4])
    assert list(levels) == [0, 1, 2, 3, 4, 5, 6, 7]


def test_bad_levels_fail():
    with pytest.raises(ValueError):
        linearity.dnl_inl([0.0, 1.0])
    with pytest.raises(ValueError):
        linearity.dnl_inl([0.0, np.nan, 2.0])
    with pytest.raises(ValueError):
        linearity.dnl_inl([1.0, 1.0, 1.0])


def test_sndr_of_an_ideal_ten_bit_quantizer():
    count, cycles = 4096, 67
    phase = 2 * np.pi * cycles * np.arange(count) / count
    codes = np.round(511.5 + 511.5 * np.sin(phase))
    assert linearity.sndr_db(codes, cycles) == pytest.approx(6.02 * 10 + 1.76, abs=0.5)


def test_sndr_halves_with_a_quarter_of_the_bits():
    count, cycles = 4096, 67
    phase = 2 * np.pi * cycles * np.arange(count) / count
    fine = linearity.sndr_db(np.round(511.5 + 511.5 * np.sin(phase)), cycles)
    coarse = linearity.sndr_db(np.round(15.5 + 15.5 * np.sin(phase)), cycles)
    assert fine - coarse == pytest.approx(6.02 * 5, abs=1.0)


def test_sndr_rejects_a_tone_outside_the_record():
    with pytest.raises(ValueError):
        linearity.sndr_db(np.zeros(64), 40)
