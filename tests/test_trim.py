import numpy as np
import pytest

from filadder import trim

NOMINAL = 2.0 ** np.arange(10)


def trimmed_ladder(errors, bits=None):
    """Main weights with each trimmed bit lowered by its full range, as at code 0."""
    bits = bits or {9: 6, 8: 5, 7: 4, 6: 3}
    weights = NOMINAL + np.asarray(errors, dtype=float)
    gains = {}
    for bit, count in bits.items():
        step = 1 / 16
        gains[bit] = step * 2.0 ** np.arange(count)
        weights[bit] -= step * (2 ** count - 1) / 2
    return weights, gains


def test_nominal_ladder_picks_mid_codes():
    weights, gains = trimmed_ladder(np.zeros(10))
    result = trim.pick_codes(weights, gains)
    for bit, code in result["codes"].items():
        assert 0 < code < 2 ** len(gains[bit]) - 1
        assert abs(result["residual_lsb"][bit]) <= 1 / 32 + 1e-12
    assert not any(result["clipped"].values())


@pytest.mark.parametrize("sign", [1, -1])
def test_msb_error_is_corrected_in_either_direction(sign):
    errors = np.zeros(10)
    errors[9] = sign * 1.3
    weights, gains = trimmed_ladder(errors)
    result = trim.pick_codes(weights, gains)
    carry = result["weights"][9] - result["weights"][:9].sum()
    assert carry == pytest.approx(1.0, abs=1 / 32 + 1e-9)
    assert not result["clipped"][9]


def test_lower_trim_is_applied_before_the_upper_carry():
    errors = np.zeros(10)
    errors[6] = 0.2
    weights, gains = trimmed_ladder(errors)
    result = trim.pick_codes(weights, gains)
    steps = [result["weights"][bit] - result["weights"][:bit].sum() for bit in (6, 7, 8, 9)]
    assert steps == pytest.approx([1.0] * 4, abs=1 / 16)


@pytest.mark.parametrize("order", [1, -1])
def test_best_code_does_not_depend_on_branch_order_of_equal_candidates(order):
    weights, gains = trimmed_ladder(np.zeros(10), bits={9: 2, 8: 1, 7: 1, 6: 1})
    gains = {bit: np.asarray(g)[::order] if bit != 9 else np.asarray(g) for bit, g in gains.items()}
    result = trim.pick_codes(weights, gains)
    assert abs(result["residual_lsb"][9]) <= 1 / 16


def test_correction_beyond_a_narrow_range_is_flagged():
    errors = np.zeros(10)
    errors[9] = -3.0
    weights, gains = trimmed_ladder(errors, bits={9: 3, 8: 5, 7: 4, 6: 3})
    result = trim.pick_codes(weights, gains)
    assert result["clipped"][9]
    assert result["codes"][9] == 7
    assert result["residual_lsb"][9] < -2.5


def test_correction_beyond_the_range_the_other_way_is_flagged():
    errors = np.zeros(10)
    errors[9] = 3.0
    weights, gains = trimmed_ladder(errors, bits={9: 3, 8: 5, 7: 4, 6: 3})
    result = trim.pick_codes(weights, gains)
    assert result["clipped"][9]
    assert result["codes"][9] == 0


def test_bad_inputs_fail():
    weights, gains = trimmed_ladder(np.zeros(10))
    with pytest.raises(ValueError):
        trim.pick_codes(weights, {})
    with pytest.raises(ValueError):
        trim.pick_codes(weights, {9: [0.0, 0.1]})
    with pytest.raises(ValueError):
        trim.pick_codes(weights, {0: [0.1]})


@pytest.mark.parametrize("sign", [1, -1])
def test_bit9_correction_beyond_the_first_cut_range_is_reached(sign):
    from filadder.ladder_dnl import TRIM_BITS
    errors = np.zeros(10)
    errors[9] = sign * 6.2
    weights, gains = trimmed_ladder(errors, bits=TRIM_BITS)
    result = trim.pick_codes(weights, gains)
    assert not result["clipped"][9]
    assert abs(result["residual_lsb"][9]) <= 1 / 32 + 1e-9
