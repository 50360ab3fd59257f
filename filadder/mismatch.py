"""Mismatch of the M-2M ladder, as a linear network of unit conductances.

In a ladder whose devices share gate and bulk, every unit passes
g (F(Vs) - F(Vd)), so the ladder is a resistive network in F and a unit's
mismatch is a relative error of its conductance g. A saturated drain is
F = 0, the network's ground.
"""

from fractions import Fraction
import math

import numpy as np


def node_variances(sections):
    """Variance of the resistance seen at each ladder node, in unit sigma^2.

    Resistors of value 1 and deviation sigma; node 0 is the termination (2R)
    and node k >= 1 sees a 2R leg in parallel with R plus the node below.
    Returns exact fractions: 1/4, 13/64, 205/1024, ... tending to 1/5.
    """
    if sections < 1:
        raise ValueError("a ladder needs at least one section")
    leg = Fraction(2)
    below = Fraction(2)
    variances = []
    for _ in range(sections):
        # two equal 2R branches in parallel each pass a quarter of their deviation
        node = (leg + below) / 16
        variances.append(node)
        below = 1 + node
    return variances


def variance_limit():
    """Fixed point x = (2 + 1 + x)/16 of the node recursion."""
    return Fraction(3, 15)


def unit_count(sections):
    """Units of a ladder: a series unit and a two-unit leg per section after the first, and the termination."""
    return 3 * sections + 1


def leg_currents(errors, sections=10):
    """Leg currents of a ladder with relative unit errors, for a unit input current.

    errors holds 3 * sections + 1 entries: for each node k the two units of
    its leg, then the series unit above node k (node 0 takes the termination
    in its place). Returns (legs, termination), legs LSB first.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.shape != (unit_count(sections),):
        raise ValueError(f"need {unit_count(sections)} unit errors")
    conductance = 1.0 + errors
    matrix = np.zeros((sections, sections))
    legs = np.empty(sections)
    for node in range(sections):
        lower, upper = conductance[3 * node], conductance[3 * node + 1]
        legs[node] = lower * upper / (lower + upper)
        matrix[node, node] += legs[node]
        link = conductance[3 * node + 2]
        if node == 0:
            termination_upper = conductance[-1]
            termination = link * termination_upper / (link + termination_upper)
            matrix[0, 0] += termination
        else:
            matrix[node, node] += link
            matrix[node - 1, node - 1] += link
            matrix[node, node - 1] -= link
            matrix[node - 1, node] -= link
    drive = np.zeros(sections)
    drive[-1] = 1.0
    potential = np.linalg.solve(matrix, drive)
    return legs * potential, termination * potential[0]


def carry_errors(legs):
    """Major-carry step errors in LSB: w_k - sum(w_j, j < k) - 1 for each bit."""
    weights = np.asarray(legs, dtype=float)
    lsb = weights.sum() / (2 ** len(weights) - 1)
    weights = weights / lsb
    return np.array([weights[k] - weights[:k].sum() - 1.0 for k in range(len(weights))])


def carry_sigma(sigma_unit, sections=10):
    """Sigma in LSB of each major-carry step error, to first order.

    sigma_unit is one relative sigma for every unit, or one for each unit in
    the order of leg_currents (units in weak inversion at the LSB end match
    worse than those at the MSB end).
    """
    count = unit_count(sections)
    nominal = carry_errors(leg_currents(np.zeros(count), sections)[0])
    delta = 1e-6
    jacobian = np.empty((sections, count))
    for unit in range(count):
        errors = np.zeros(count)
        errors[unit] = delta
        jacobian[:, unit] = (carry_errors(leg_currents(errors, sections)[0]) - nominal) / delta
    sigma = np.broadcast_to(np.asarray(sigma_unit, dtype=float), (count,))
    return np.sqrt(((jacobian * sigma) ** 2).sum(axis=1))


def unit_sigma(avt_mv_um, width_um, length_um, gm_over_id):
    """Relative current sigma of one unit from threshold mismatch alone."""
    return gm_over_id * avt_mv_um * 1e-3 / math.sqrt(width_um * length_um)


def trim_bits(carry_sigma_lsb, step_lsb, coverage=4.0):
    """Trim bits that span +/- coverage sigma of a carry correction in steps of step_lsb."""
    if step_lsb <= 0 or carry_sigma_lsb < 0:
        raise ValueError("step and sigma must be positive")
    steps = 2.0 * coverage * carry_sigma_lsb / step_lsb
    return max(1, math.ceil(math.log2(steps + 1.0)))


def array_carry_sigma(sigma_unit, unit_lsb=2.0, bits=10):
    """Sigma in LSB of each major-carry step of a binary array of identical units.

    Bit k is 2^k / unit_lsb units in parallel (bit 0 counted as one), so the
    carry step w_k - sum(w_j, j < k) sums as many independent unit errors as
    there are units in bit k and below.
    """
    units = np.maximum(2.0 ** np.arange(bits) / unit_lsb, 1.0)
    return np.array([unit_lsb * sigma_unit * math.sqrt(units[: k + 1].sum()) for k in range(bits)])
