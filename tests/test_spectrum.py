import math

import numpy as np
import pytest

from filadder import spectrum

SAMPLES = 4096
CYCLES = 1021


def sine(amplitude, middle, cycles=CYCLES, samples=SAMPLES):
    return middle + amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)


def test_noise_floor_sets_the_sndr():
    amplitude, sigma = 480.0, 3.0
    values = sine(amplitude, 512.0) + np.random.default_rng(7).normal(0.0, sigma, SAMPLES)
    codes = np.clip(np.rint(values), 0, 1023).astype(int)
    # rounding adds 1/12 LSB^2 to the Gaussian floor
    expected = 10 * math.log10(amplitude ** 2 / 2 / (sigma ** 2 + 1 / 12))
    figures = spectrum.analyse(codes, bits=10, cycles=CYCLES, samples=SAMPLES)
    assert figures["signal_bin"] == CYCLES
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.2)
    assert figures["enob"] == pytest.approx((figures["sndr_db"] - 1.76) / 6.02)


def test_ideal_quantizer_reaches_its_textbook_sndr():
    codes = np.clip(np.floor(sine(511.9, 512.0)), 0, 1023)
    figures = spectrum.analyse(codes, bits=10, cycles=CYCLES)
    assert figures["sndr_db"] == pytest.approx(6.02 * 10 + 1.76, abs=0.3)
    assert figures["signal_dbfs"] == pytest.approx(0.0, abs=0.01)


def test_harmonic_sets_the_sfdr():
    amplitude = 30000.0
    values = sine(amplitude, 32768.0) + amplitude * 1e-3 * np.sin(3 * 2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES)
    codes = np.rint(values)
    figures = spectrum.analyse(codes, bits=16, cycles=CYCLES)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.3)
    assert figures["sndr_db"] == pytest.approx(60.0, abs=0.3)


def test_record_off_coherence_is_refused():
    codes = np.rint(sine(480.0, 512.0, cycles=CYCLES + 0.3))
    with pytest.raises(spectrum.SpectrumError, match="not coherent"):
        spectrum.analyse(codes, bits=10)


def test_tone_in_another_bin_is_refused():
    codes = np.rint(sine(480.0, 512.0, cycles=1019))
    with pytest.raises(spectrum.SpectrumError, match="bin 1019, not in bin 1021"):
        spectrum.analyse(codes, bits=10, cycles=CYCLES)


def test_cycles_sharing_a_factor_with_the_length_are_refused():
    codes = np.rint(sine(480.0, 512.0, cycles=1024))
    with pytest.raises(spectrum.SpectrumError, match="share a factor"):
        spectrum.analyse(codes, bits=10, cycles=1024)


def test_truncated_record_is_refused():
    codes = np.rint(sine(480.0, 512.0))[:3000]
    with pytest.raises(spectrum.SpectrumError, match="3000 samples, expected 4096"):
        spectrum.analyse(codes, bits=10, cycles=CYCLES, samples=SAMPLES)
    with pytest.raises(spectrum.SpectrumError, match="not coherent"):
        spectrum.analyse(codes, bits=10)


@pytest.mark.parametrize("bad, message", [
    (float("nan"), "not finite"),
    (511.5, "not a whole code"),
    (1024, "outside 0 to 1023"),
    (-1, "outside 0 to 1023"),
])
def test_garbled_sample_is_refused(bad, message):
    codes = np.rint(sine(480.0, 512.0))
    codes[100] = bad
    with pytest.raises(spectrum.SpectrumError, match=message):
        spectrum.analyse(codes, bits=10, cycles=CYCLES)


def test_text_in_the_record_is_refused():
    codes = [str(code) for code in np.rint(sine(480.0, 512.0)).astype(int)]
    codes[5] = "x"
    with pytest.raises(spectrum.SpectrumError, match="not a number"):
        spectrum.analyse(codes, bits=10)


def test_short_or_flat_record_is_refused():
    with pytest.raises(spectrum.SpectrumError, match="fewer than"):
        spectrum.analyse([1, 2, 3], bits=10)
    with pytest.raises(spectrum.SpectrumError, match="one code only"):
        spectrum.analyse([512] * 256, bits=10)


def test_coherent_cycles_are_coprime_with_the_length():
    cycles = spectrum.coherent_cycles(4096, 1000)
    assert math.gcd(cycles, 4096) == 1
    assert abs(cycles - 1000) == 1


def test_sine_inputs_sit_at_the_asked_level():
    inputs = spectrum.sine_inputs(SAMPLES, CYCLES, 1.2, -0.5)
    assert inputs.max() == pytest.approx(0.6 + 0.6 * 10 ** (-0.5 / 20), rel=1e-6)
    assert inputs.mean() == pytest.approx(0.6, abs=1e-9)
