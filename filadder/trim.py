"""Trim codes from the major-carry steps of ladder DC runs."""

import numpy as np


def lsb_from_lower_bits(weights, lowest_trimmed):
    """The LSB as the untrimmed bits below the lowest trimmed one define it."""
    weights = np.asarray(weights, dtype=float)
    if lowest_trimmed < 1:
        raise ValueError("at least one untrimmed bit is needed below the trimmed ones")
    return weights[:lowest_trimmed].sum() / (2 ** lowest_trimmed - 1)


def trimmed_weight(base, branch_gains, code):
    """Weight of a bit at a trim code: base + the gain of every branch whose bit is set."""
    gains = np.asarray(branch_gains, dtype=float)
    bits = (int(code) >> np.arange(len(gains))) & 1
    return base + float(bits @ gains)


def pick_codes(weights, branch_gains, lsb=None):
    """Trim code of each trimmed bit, lowest bit first, from its major-carry step.

    weights holds the main bit weights, LSB first, measured with every trim
    code at 0. branch_gains maps a trimmed bit k to the weight that each of
    its branches adds when its code bit goes from 0 to 1, smallest branch
    first. Bit k's code makes its carry step w_k - sum(w_j, j < k) the
    closest to one LSB, with the lower bits already trimmed.

    Returns codes, trimmed weights and, for each trimmed bit, the residual
    carry error in LSB and whether the best code lay at the end of its range
    with more than half a step left (clipped).
    """
    weights = np.array(weights, dtype=float)
    trimmed = sorted(branch_gains)
    if not trimmed:
        raise ValueError("no trimmed bits")
    if lsb is None:
        lsb = lsb_from_lower_bits(weights, trimmed[0])
    if lsb <= 0:
        raise ValueError("the LSB must be positive")

    codes, residuals, clipped = {}, {}, {}
    for bit in trimmed:
        gains = np.asarray(branch_gains[bit], dtype=float)
        if gains.size == 0 or np.any(gains <= 0):
            raise ValueError(f"bit {bit}: every branch must add a positive weight")
        target = weights[:bit].sum() + lsb
        candidates = np.array([trimmed_weight(weights[bit], gains, code)
                               for code in range(2 ** gains.size)])
        errors = candidates - target
        best = int(np.argmin(np.abs(errors)))
        codes[bit] = best
        residuals[bit] = errors[best] / lsb
        step = gains.min()
        at_end = best in (0, 2 ** gains.size - 1)
        clipped[bit] = bool(at_end and abs(errors[best]) > 0.5 * step)
        weights[bit] = candidates[best]
    return {"codes": codes, "weights": weights, "residual_lsb": residuals,
            "clipped": clipped, "lsb": lsb}
