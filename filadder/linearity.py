"""DNL, INL, offset and SNDR."""

import numpy as np


def levels_from_weights(weights, offset=0.0):
    """Output level of every code of a binary-weighted DAC, weights LSB first."""
    weights = np.asarray(weights, dtype=float)
    codes = np.arange(2 ** len(weights))
    bits = (codes[:, None] >> np.arange(len(weights))) & 1
    return offset + bits @ weights


def dnl_inl(levels):
    """DNL and INL in LSB against the end-point line of a monotonic record.

    levels[k] is the output at code k (a DAC) or the k-th transition level
    (an ADC). DNL[k] belongs to the step from k to k + 1.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 3:
        raise ValueError("need at least three levels")
    if not np.all(np.isfinite(levels)):
        raise ValueError("levels contain a non-finite value")
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb == 0:
        raise ValueError("the levels do not span any range")
    dnl = np.diff(levels) / lsb - 1.0
    inl = (levels - levels[0]) / lsb - np.arange(len(levels))
    return dnl, inl, lsb


def worst(values):
    """The entry of largest magnitude, with its sign and index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


def ladder_figures(weights, ideal_lsb, offset=0.0):
    """DNL, INL and offset of a ladder from its measured bit weights."""
    levels = levels_from_weights(weights, offset)
    dnl, inl, lsb = dnl_inl(levels)
    dnl_max, dnl_code = worst(dnl)
    inl_max, inl_code = worst(inl)
    return {
        "dnl_max_lsb": abs(dnl_max),
        "dnl_worst_lsb": dnl_max,
        "dnl_worst_code": dnl_code,
        "inl_max_lsb": abs(inl_max),
        "inl_worst_lsb": inl_max,
        "offset_lsb": offset / ideal_lsb,
        "gain_error_pct": 100.0 * (lsb / ideal_lsb - 1.0),
    }


def sndr_db(samples, signal_bin, skip_bins=3):
    """SNDR of a coherently sampled record, from its spectrum.

    signal_bin is the FFT bin of the input tone. Bins within skip_bins of
    DC and of the tone belong to them; everything else is noise and
    distortion.
    """
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 16:
        raise ValueError("record too short")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    if not skip_bins < signal_bin < len(spectrum) - 1:
        raise ValueError("the tone bin lies outside the spectrum")
    bins = np.arange(len(spectrum))
    tone = np.abs(bins - signal_bin) <= skip_bins
    noise = ~tone & (bins > skip_bins)
    if spectrum[noise].sum() <= 0:
        raise ValueError("no noise in the record")
    return 10.0 * np.log10(spectrum[tone].sum() / spectrum[noise].sum())
