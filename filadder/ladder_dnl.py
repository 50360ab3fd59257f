"""Ladder DNL after trim: trim found at typical on the run's mismatch draw, held at its corner.

Run by signoff as a command bench, once for each corner and sample, from the
project's root. It simulates the ladder with its driver, bias and reference
buffer in ngspice, at typical and at the run's corner, and prints figures as
`name = value`.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from filadder import linearity, trim
from filadder.spice_output import SpiceOutputError, read_figures

BITS = 10
TRIM_BITS = {9: 7, 8: 6, 7: 5, 6: 4}
TYPICAL_TEMP = 27
TYPICAL_VDD = 1.8
END = "ladder_dc_done"

HEADER_SWAPS = [
    (r"parameters_fet_\w+\.spice", "parameters_fet_tt.spice"),
    (r"parameters_res_\w+\.spice", "parameters_res_nom.spice"),
    (r"parameters_cap_\w+\.spice", "parameters_cap_nom.spice"),
    (r"corners/\w+\.spice", "corners/tt.spice"),
    (r"corners/\w+/specialized_cells\.spice", "corners/tt/specialized_cells.spice"),
    (r"rescap/res_\w+?__cap_\w+?__lin\.spice", "rescap/res_typical__cap_typical__lin.spice"),
    (r"rescap/res_\w+?__cap_\w+?(?<!__lin)\.spice", "rescap/res_typical__cap_typical.spice"),
    (r"^\.temp\s+\S+", f".temp {TYPICAL_TEMP}"),
    (r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={TYPICAL_VDD}"),
]


def typical_header(header):
    """The run's header moved to tt, 27 C and 1.8 V, with its mismatch draw kept."""
    text = header
    for pattern, replacement in HEADER_SWAPS:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count != 1:
            raise ValueError(f"header line '{pattern}' found {count} times, expected once")
    return text


def gate_names():
    names = [f"{side}{bit}" for bit in range(BITS) for side in ("gp", "gn")]
    names += [f"t{side}{bit}_{branch}" for bit, count in TRIM_BITS.items()
              for branch in range(count) for side in ("p", "n")]
    return names


def fixture(vdd):
    """The ladder with its bias and reference buffer; buses held at 0.75 V, gates at the rails."""
    gates = " ".join(gate_names())
    sources = "\n".join(f"V{gate} {gate} 0 0" for gate in gate_names())
    return f"""
Vsupply vdd 0 {vdd}
Vref vref 0 {{vref}}
Ibias vdd ibias 10u
Vbusp busp 0 0.75
Vbusn busn 0 0.75
{sources}
Xladder bottom busp busn vg {gates} 0 m2m_ladder
Xbias ibias 0 vg vbus vcm ib_cmp ib_ref ib_out vdd 0 bias
Xref vref bottom s ib_ref vdd 0 refbuf
Rcmp vdd ib_cmp 100k
Rout vdd ib_out 100k
"""


def settings_of(code, trims):
    """Steering gate levels for one DC run: main code and trim codes {bit: code}.

    A main bit steers its group to busp when set. A trim branch follows its bit
    when its trim bit is set and the bit's complement otherwise, as dac_driver
    does.
    """
    levels = {}
    for bit in range(BITS):
        on = (code >> bit) & 1
        levels[f"gp{bit}"], levels[f"gn{bit}"] = on, 1 - on
    for bit, count in TRIM_BITS.items():
        on = (code >> bit) & 1
        for branch in range(count):
            follow = (trims.get(bit, 0) >> branch) & 1
            to_busp = 1 if on == follow else 0
            levels[f"tp{bit}_{branch}"], levels[f"tn{bit}_{branch}"] = to_busp, 1 - to_busp
    return levels


def deck(header_path, netlist_path, vdd, runs):
    """One ngspice deck that runs an operating point for each (name, levels) in runs."""
    lines = [f"ladder dc runs", f".include {header_path}", f".include {netlist_path}", fixture(vdd),
             ".options reltol=1e-6 abstol=1e-14 vntol=1e-9 klu", ".control", "set num_threads=1"]
    for name, levels in runs:
        for port, level in levels.items():
            lines.append(f"alter V{port} dc = {level * vdd:.6g}")
        lines += ["op", f"let {name} = -i(Vbusp)", f"print {name}"]
    lines += [f"echo {END}", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, label, header_text, netlist_path, vdd, runs):
    folder = Path(folder)
    header_path = folder / f"{label}_header.spice"
    header_path.write_text(header_text)
    deck_path = folder / f"{label}.sp"
    deck_path.write_text(deck(header_path, netlist_path, vdd, runs))
    result = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    (folder / f"{label}.log").write_text(log)
    if result.returncode != 0:
        raise SpiceOutputError(f"ngspice exited with {result.returncode} on {deck_path}")
    return read_figures(log, [name for name, _ in runs], END)


def weight_runs(prefix, trims):
    runs = [(f"{prefix}_zero", settings_of(0, trims))]
    runs += [(f"{prefix}_bit{bit}", settings_of(1 << bit, trims)) for bit in range(BITS)]
    return runs


def weights_from(figures, prefix):
    zero = figures[f"{prefix}_zero"]
    return zero, np.array([figures[f"{prefix}_bit{bit}"] - zero for bit in range(BITS)])


def branch_runs():
    runs = []
    for bit, count in TRIM_BITS.items():
        for branch in range(count):
            runs.append((f"on{bit}_{branch}", settings_of(1 << bit, {bit: 1 << branch})))
    return runs


def branch_gains(figures):
    """Weight that each trim branch adds to its bit when its code bit goes from 0 to 1.

    With the bit set, a following branch adds its current to busp where a
    complementing one took it away, and with the bit clear the reverse holds,
    so the weight changes by twice the current that the branch moves.
    """
    return {bit: np.array([2.0 * (figures[f"on{bit}_{branch}"] - figures[f"base_bit{bit}"])
                           for branch in range(count)])
            for bit, count in TRIM_BITS.items()}


def mid_codes():
    return {bit: 1 << (count - 1) for bit, count in TRIM_BITS.items()}


def find_trim(folder, header_text, netlist_path):
    """Trim codes from the major-carry steps of the typical DC runs."""
    figures = simulate(folder, "typical", typical_header(header_text), netlist_path, TYPICAL_VDD,
                       weight_runs("base", {}) + branch_runs())
    _, weights = weights_from(figures, "base")
    return trim.pick_codes(weights, branch_gains(figures))


def carry_runs(trims):
    runs = []
    for bit in TRIM_BITS:
        runs.append((f"below{bit}", settings_of((1 << bit) - 1, trims)))
        runs.append((f"carry{bit}", settings_of(1 << bit, trims)))
    return runs


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    picked = find_trim(folder, header_text, netlist_path)
    codes = picked["codes"]

    runs = weight_runs("mid", mid_codes()) + weight_runs("trimmed", codes) + carry_runs(codes)
    figures = simulate(folder, "corner", header_text, netlist_path, vdd, runs)

    mid_offset, mid_weights = weights_from(figures, "mid")
    offset, weights = weights_from(figures, "trimmed")
    ideal_lsb = weights.sum() / (2 ** BITS - 1)
    untrimmed = linearity.ladder_figures(mid_weights, ideal_lsb, mid_offset)
    trimmed = linearity.ladder_figures(weights, ideal_lsb, offset)

    # carry steps simulated directly, against the same steps built from the bit weights
    superposition = max(
        abs((figures[f"carry{bit}"] - figures[f"below{bit}"]) - (weights[bit] - weights[:bit].sum()))
        for bit in TRIM_BITS) / ideal_lsb

    print(f"dnl_max_lsb = {trimmed['dnl_max_lsb']:.5f}")
    print(f"inl_max_lsb = {trimmed['inl_max_lsb']:.5f}")
    print(f"dnl_untrimmed_lsb = {untrimmed['dnl_max_lsb']:.5f}")
    print(f"inl_untrimmed_lsb = {untrimmed['inl_max_lsb']:.5f}")
    print(f"offset_lsb = {trimmed['offset_lsb']:.4f}")
    print(f"lsb_na = {ideal_lsb * 1e9:.4f}")
    print(f"superposition_error_lsb = {superposition:.5f}")
    for bit in sorted(codes):
        print(f"trim{bit}_code = {codes[bit]}")
        print(f"trim{bit}_residual_lsb = {picked['residual_lsb'][bit]:.4f}")
        if picked["clipped"][bit]:
            print(f"ladder_dnl: trim of bit {bit} is at the end of its range", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceOutputError, ValueError, KeyError, OSError) as error:
        print(f"ladder_dnl: {error}", file=sys.stderr)
        sys.exit(1)
