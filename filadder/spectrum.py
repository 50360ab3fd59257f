"""SNDR, SFDR and ENOB of a coherently sampled record of converter codes."""

import math

import numpy as np

MIN_SAMPLES = 64
# a coherent tone leaves its neighbours at the noise floor, while a record
# that is 1 % of a bin off leaves them about 30 dB below the tone
LEAKAGE_DBC = -50.0


class SpectrumError(ValueError):
    """The record is garbled, too short or not coherent."""


def record_of(codes, bits):
    """The codes as an array of floats, after checking that they are whole codes in range."""
    try:
        values = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError("the record holds a value that is not a number") from None
    if values.ndim != 1:
        raise SpectrumError(f"the record must be one sequence of codes, not an array of shape {values.shape}")
    if len(values) < MIN_SAMPLES:
        raise SpectrumError(f"the record has {len(values)} samples, fewer than {MIN_SAMPLES}")
    bad = ~np.isfinite(values)
    if bad.any():
        raise SpectrumError(f"sample {int(np.argmax(bad))} is not finite")
    whole = values != np.rint(values)
    if whole.any():
        index = int(np.argmax(whole))
        raise SpectrumError(f"sample {index} is {values[index]!r}, not a whole code")
    outside = (values < 0) | (values > 2 ** bits - 1)
    if outside.any():
        index = int(np.argmax(outside))
        raise SpectrumError(f"sample {index} is {values[index]:g}, outside 0 to {2 ** bits - 1}")
    if np.ptp(values) == 0:
        raise SpectrumError("the record holds one code only")
    return values


def analyse(codes, bits=10, cycles=None, samples=None):
    """Figures of a record of codes: sndr_db, sfdr_db, enob, signal_bin, signal_dbfs.

    With cycles, the tone must lie in exactly that bin, and cycles and the
    record length must be coprime so that every sample falls on another
    phase. With samples, the record must have exactly that length. No window
    is applied, so a record that is not coherent is refused instead of being
    analysed with leakage.
    """
    values = record_of(codes, bits)
    count = len(values)
    if samples is not None and count != samples:
        raise SpectrumError(f"the record has {count} samples, expected {samples}")
    if cycles is not None:
        if not 0 < cycles < count / 2:
            raise SpectrumError(f"{cycles} cycles do not fit below Nyquist in {count} samples")
        if math.gcd(int(cycles), count) != 1:
            raise SpectrumError(f"{cycles} cycles and {count} samples share a factor, so phases repeat")

    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    power[0] = 0.0
    signal_bin = int(np.argmax(power))
    if cycles is not None and signal_bin != cycles:
        raise SpectrumError(f"the tone lies in bin {signal_bin}, not in bin {cycles}: the record is not coherent")
    if not 1 < signal_bin < len(power) - 2:
        raise SpectrumError(f"the tone lies in bin {signal_bin}, too close to DC or Nyquist")

    signal = power[signal_bin]
    neighbours = max(power[signal_bin - 1], power[signal_bin + 1])
    if neighbours > 0 and 10 * math.log10(neighbours / signal) > LEAKAGE_DBC:
        raise SpectrumError(f"the bins beside the tone are at {10 * math.log10(neighbours / signal):.1f} dBc: "
                            "the record is not coherent")

    rest = power.copy()
    rest[signal_bin] = 0.0
    noise = rest.sum()
    if noise <= 0:
        raise SpectrumError("the record holds no noise or distortion at all")
    sndr = 10 * math.log10(signal / noise)
    # a full-scale sine of 2**bits codes peak to peak, in rfft bin power
    full_scale = (count * 2 ** bits / 4) ** 2
    return {
        "sndr_db": sndr,
        "sfdr_db": 10 * math.log10(signal / rest.max()),
        "enob": (sndr - 1.76) / 6.02,
        "signal_bin": signal_bin,
        "signal_dbfs": 10 * math.log10(signal / full_scale),
    }


def coherent_cycles(samples, near):
    """The cycle count nearest to near that is coprime with samples."""
    for distance in range(samples):
        for cycles in (near - distance, near + distance):
            if 0 < cycles < samples / 2 and math.gcd(cycles, samples) == 1:
                return cycles
    raise SpectrumError(f"no coherent cycle count below Nyquist in {samples} samples")


def sine_inputs(samples, cycles, full_scale, dbfs):
    """Input voltages of a coherent sine centred in 0 to full_scale at dbfs."""
    amplitude = full_scale / 2 * 10 ** (dbfs / 20)
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    return full_scale / 2 + amplitude * np.sin(phase)
