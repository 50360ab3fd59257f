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


def white(low, high, density, points=200):
    frequency = np.logspace(np.log10(low), np.log10(high), points)
    return frequency, np.full_like(frequency, density)


def test_sampled_noise_of_white_noise_without_a_preamplifier_pole():
    low, high, density, delay = 1e6, 50e6, 100e-9, 1 / 6e6
    frequency, flat = white(low, high, density)
    quiet = np.zeros_like(flat)
    expected = density ** 2 * ((high - low) - (np.sin(2 * np.pi * high * delay) - np.sin(2 * np.pi * low * delay))
                               / (2 * np.pi * delay))
    noise = model_bench.sampled_noise(frequency, flat, quiet, 0.0, [delay])
    assert noise == pytest.approx(np.sqrt(expected), rel=0.01)
    # the hold sample is not filtered, so it adds as much again
    both = model_bench.sampled_noise(frequency, flat, flat, 0.0, [delay])
    assert both == pytest.approx(np.sqrt(2 * expected), rel=0.01)


def test_sampled_noise_follows_the_preamplifier_pole():
    density, pole = 100e-9, 10e6
    frequency, flat = white(1e3, 1e9, density)
    quiet = np.zeros_like(flat)
    noise = model_bench.sampled_noise(frequency, flat, quiet, 1 / (2 * np.pi * pole), [1e-6])
    assert noise == pytest.approx(density * np.sqrt(np.pi / 2 * pole), rel=0.03)
    # the same noise at the hold passes unfiltered
    hold = model_bench.sampled_noise(frequency, quiet, flat, 1 / (2 * np.pi * pole), [1e-6])
    assert hold == pytest.approx(density * np.sqrt(1e9), rel=0.03)


def test_sampled_noise_cancels_what_hold_and_strobe_share():
    low, high, density, delay = 1e3, 1e4, 1e-6, 1 / 6e6
    frequency, flat = white(low, high, density)
    noise = model_bench.sampled_noise(frequency, flat, flat, 0.0, [delay])
    # 1 - cos(x) is x^2 / 2 this far below 1 / delay
    expected = density * 2 * np.pi * delay * np.sqrt((high ** 3 - low ** 3) / 3)
    assert noise == pytest.approx(expected, rel=0.02)
    assert noise < 0.01 * density * np.sqrt(high - low)


def test_sampled_noise_takes_the_worst_strobe_in_either_order():
    frequency, flat = white(1e3, 2e6, 100e-9)
    quiet = np.zeros_like(flat)
    short, long = 50e-9, 1e-6
    alone = [model_bench.sampled_noise(frequency, flat, quiet, 0.0, [delay]) for delay in (short, long)]
    assert alone[1] > 2 * alone[0]
    assert model_bench.sampled_noise(frequency, flat, quiet, 0.0, [short, long]) == pytest.approx(alone[1])
    assert model_bench.sampled_noise(frequency, flat, quiet, 0.0, [long, short]) == pytest.approx(alone[1])


def test_strobe_delays_are_whole_clock_cycles_after_the_hold():
    delays = model_bench.strobe_delays()
    assert len(delays) == 10
    assert delays[0] == pytest.approx(1 / 6e6)
    assert delays[-1] == pytest.approx(10 / 6e6)


def test_read_spectrum_of_a_wrdata_file(tmp_path):
    frequency, flat = white(1e3, 1e9, 50e-9, points=121)
    path = tmp_path / "noise.data"
    np.savetxt(path, np.column_stack([frequency, flat]))
    read_frequency, read_density = model_bench.read_spectrum(path)
    assert np.allclose(read_frequency, frequency) and np.allclose(read_density, flat)


@pytest.mark.parametrize("text, match", [
    (None, "was not written"),
    ("1e3 1e-7\n1e4 1e-7\n", "unexpected spectrum"),
    ("\n".join(f"{10 ** (3 + k / 4):g} oops" for k in range(30)), "garbled"),
    ("\n".join(f"{10 ** (3 + k / 4):g} nan" for k in range(30)), "unexpected spectrum"),
    ("\n".join(f"{10 ** (9 - k / 4):g} 1e-7" for k in range(30)), "do not rise"),
])
def test_read_spectrum_refuses_missing_short_or_garbled_output(tmp_path, text, match):
    path = tmp_path / "noise.data"
    if text is not None:
        path.write_text(text)
    with pytest.raises(model_bench.SpiceOutputError, match=match):
        model_bench.read_spectrum(path)


def test_chain_sets_the_code_the_trims_and_the_balance():
    lines = model_bench.chain_lines(1.8, 1.2, 512)
    assert "Vd9 d9 0 1.8" in lines and "Vd8 d8 0 0" in lines
    # 158 = 0b10011110
    assert "Vt9_0 t9_0 0 0" in lines and "Vt9_1 t9_1 0 1.8" in lines and "Vt9_7 t9_7 0 1.8" in lines
    # 66 = 0b1000010
    assert "Vbal1 bal1 0 1.8" in lines and "Vbal6 bal6 0 1.8" in lines and "Vbal0 bal0 0 0" in lines
    assert sum(line.startswith("X") for line in lines) == 7


def test_held_noise_takes_the_summing_nodes_off_the_dac_output():
    held = model_bench.dac_noise_deck("header.spice", "cells.spice", 1.8, 1.2, 0, "hold.data", True)
    assert "Eheld output output_low dacp dacn 1" in held
    assert "Esumming output_low 0 xp xn -2.1" in held
    assert "noise v(output) Vref_source" in held
    strobe = model_bench.dac_noise_deck("header.spice", "cells.spice", 1.8, 1.2, 512, "strobe.data", False)
    assert "Eheld" not in strobe and "noise v(dacp, dacn) Vref_source" in strobe
    assert "Vd9 d9 0 1.8" in strobe and "Vd9 d9 0 0" in held
