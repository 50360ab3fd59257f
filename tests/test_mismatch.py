from fractions import Fraction

import numpy as np
import pytest

from filadder import mismatch


def test_node_deviations_of_the_reference_derivation():
    variances = mismatch.node_variances(5)
    assert variances[0] == Fraction(1, 4)
    assert variances[1] == Fraction(13, 64)
    assert variances[2] == Fraction(205, 1024)
    assert variances[4] == Fraction(52429, 262144)


def test_node_variance_tends_to_one_fifth():
    assert mismatch.variance_limit() == Fraction(1, 5)
    assert float(mismatch.node_variances(30)[-1]) == pytest.approx(0.2, abs=1e-12)


def test_nominal_ladder_divides_binary():
    legs, termination = mismatch.leg_currents(np.zeros(mismatch.unit_count(10)))
    assert legs * 1024 == pytest.approx(2.0 ** np.arange(10))
    assert termination * 1024 == pytest.approx(1.0)


def test_msb_unit_error_moves_the_msb_carry():
    errors = np.zeros(mismatch.unit_count(10))
    errors[3 * 9] = 0.01
    legs, _ = mismatch.leg_currents(errors)
    carries = mismatch.carry_errors(legs)
    assert carries[9] > 1.0
    assert abs(carries[8]) < 0.05


def test_carry_sigma_agrees_with_monte_carlo():
    sigma = 1e-3
    rng = np.random.default_rng(7)
    draws = np.array([
        mismatch.carry_errors(mismatch.leg_currents(rng.normal(0, sigma, mismatch.unit_count(10)))[0])
        for _ in range(3000)
    ])
    assert draws.std(axis=0)[9] == pytest.approx(mismatch.carry_sigma(sigma)[9], rel=0.08)
    assert draws.std(axis=0)[6] == pytest.approx(mismatch.carry_sigma(sigma)[6], rel=0.08)


def test_carry_sigma_doubles_each_bit_at_the_top():
    sigmas = mismatch.carry_sigma(1e-3)
    assert sigmas[9] / sigmas[8] == pytest.approx(2.0, rel=0.05)
    assert sigmas[9] > 0.4


def test_trim_bits_cover_four_sigma():
    assert mismatch.trim_bits(0.46, 1 / 16) == 6
    assert mismatch.trim_bits(0.23, 1 / 16) == 5
    assert mismatch.trim_bits(0.02, 1 / 16) == 2
    with pytest.raises(ValueError):
        mismatch.trim_bits(0.1, 0)


def test_unit_sigma_scales_with_area():
    small = mismatch.unit_sigma(3.356, 12, 2, 6)
    large = mismatch.unit_sigma(3.356, 48, 8, 6)
    assert small / large == pytest.approx(4.0)


def test_array_carry_sigma_counts_every_unit_at_and_below_the_bit():
    sigmas = mismatch.array_carry_sigma(0.0105)
    assert sigmas[9] == pytest.approx(2 * 0.0105 * np.sqrt(256 + 128 + 64 + 32 + 16 + 8 + 4 + 2 + 1 + 1))
    assert sigmas[9] == pytest.approx(0.475, abs=0.005)
    assert sigmas[9] / sigmas[8] == pytest.approx(np.sqrt(2), rel=0.01)


def test_array_carry_sigma_agrees_with_monte_carlo():
    rng = np.random.default_rng(3)
    units = [max(2 ** k // 2, 1) for k in range(10)]
    draws = []
    for _ in range(4000):
        weights = np.array([2.0 * (count + rng.normal(0, 0.01 * np.sqrt(count))) for count in units])
        weights[0] = 2.0 * (1 + rng.normal(0, 0.01)) / 2
        draws.append(weights[9] - weights[:9].sum())
    assert np.std(draws) == pytest.approx(mismatch.array_carry_sigma(0.01)[9], rel=0.06)
