from pathlib import Path

import numpy as np
import pytest

from filadder import model_bench

FIXTURES = Path(__file__).parent / "fixtures"


def nominal_header():
    text = (FIXTURES / "signoff_header_tt_sample_1.spice").read_text()
    return text.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0")


def test_draw_header_switches_mismatch_on_with_the_seed():
    text = model_bench.draw_header(nominal_header(), 7)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=7" in text
    assert ".option seed=1" not in text
    assert text.count(".include") == nominal_header().count(".include")


def test_draw_header_refuses_a_header_without_a_seed():
    text = nominal_header().replace(".option seed=1", "")
    with pytest.raises(ValueError, match="seed"):
        model_bench.draw_header(text, 3)


def test_ramp_of_an_ideal_quantizer_has_no_inl():
    inputs, low, high = model_bench.ramp_inputs(1.2)
    codes = np.clip(np.floor(inputs / (1.2 / 1024) + 0.5), 0, 1023)
    assert model_bench.ramp_inl(codes, low, high) < 0.05


def test_ramp_shows_a_bowed_transfer():
    inputs, low, high = model_bench.ramp_inputs(1.2)
    fraction = inputs / 1.2
    bowed = fraction + 2 / 1024 * 4 * fraction * (1 - fraction)
    codes = np.clip(np.floor(bowed * 1024 + 0.5), 0, 1023)
    assert model_bench.ramp_inl(codes, low, high) == pytest.approx(2.0, abs=0.1)


def test_ramp_that_misses_the_top_codes_is_refused():
    inputs, low, high = model_bench.ramp_inputs(1.2)
    codes = np.clip(np.floor(inputs / (1.2 / 1024) + 0.5), 0, 1000)
    with pytest.raises(ValueError, match="not the whole range"):
        model_bench.ramp_inl(codes, low, high)


def test_preamp_pole_of_a_single_pole_gain(tmp_path):
    frequency = np.logspace(3, 10, 281)
    gain = 9 / np.sqrt(1 + (frequency / 20e6) ** 2)
    path = tmp_path / "gain.data"
    np.savetxt(path, np.column_stack([frequency, gain]))
    assert model_bench.preamp_pole(path) == pytest.approx(20e6, rel=0.01)


def test_preamp_pole_needs_a_falling_gain(tmp_path):
    frequency = np.logspace(3, 10, 281)
    path = tmp_path / "gain.data"
    np.savetxt(path, np.column_stack([frequency, np.full_like(frequency, 9.0)]))
    with pytest.raises(model_bench.SpiceOutputError, match="never falls"):
        model_bench.preamp_pole(path)


def test_ramp_follows_a_large_offset():
    offset = -0.05
    inputs, low, high = model_bench.ramp_inputs(1.2, offset)
    codes = np.clip(np.floor((inputs - offset) / (1.2 / 1024) + 0.5), 0, 1023)
    assert model_bench.ramp_inl(codes, low, high) < 0.05
