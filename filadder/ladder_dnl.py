"""Ladder DNL after trim: trims found at typical on the run's mismatch draw, held at its corner.

Run by signoff as a command bench, once for each corner and sample, from the
project's root. The ladder's output is taken at all 1024 codes from DC sweeps, and
figures are printed as `name = value`.

The ladder is judged by itself: the buses are held at 0.6 V, 80 uA is drawn
from bottom, the switch gates sit at vss or vdd, and the output is the current
into busp less the current into busn. A DC sweep through the bus regulators
and the reference buffer needs 30 to 1400 Newton iterations a code in ngspice
45, about 4 h a run, so they are left out here.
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
CODES = 2 ** BITS
TRIM_BITS = {9: 8, 8: 7, 7: 5, 6: 4}
TYPICAL_TEMP = 27
TYPICAL_VDD = 1.8
BUS_V = 0.6
REFERENCE_UA = 80
# the trim pool's share of the reference current that the load resistors restore (1/65.17 at tt with 12/6 units)
POOL_SHARE = 1 / 64.92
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


def mid_codes():
    return {bit: 1 << (count - 1) for bit, count in TRIM_BITS.items()}


def settings_of(code, trims):
    """Steering gate levels (0 or 1) for one code and trim codes {bit: code}.

    A main bit steers its leg to busp when set. A trim branch follows its bit
    when its trim bit is set and the bit's complement otherwise, as
    dac_driver does.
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


def bit_source(name, bit, vdd):
    """A source that gives bit `bit` of the swept code on node `name`."""
    return (f"B{name} {name} 0 V = {vdd} * (floor((v(code) + 0.5)/{2 ** bit})"
            f" - 2*floor((v(code) + 0.5)/{2 ** (bit + 1)}))")


def circuit(vdd, trims=None):
    """Netlist lines; with trims, the gates follow the swept code in the source Vcode."""
    lines = [f"Vsupply vdd 0 {vdd}", f"Vbusp busp 0 {BUS_V}", f"Vbusn busn 0 {BUS_V}",
             f"Isink bottom 0 {REFERENCE_UA}u",
             "Xladder bottom busp busn vdd " + " ".join(gate_names()) + " 0 m2m_ladder"]
    if trims is None:
        return lines + [f"V{gate} {gate} 0 0" for gate in gate_names()]

    lines.append("Vcode code 0 0")
    for bit in range(BITS):
        lines.append(bit_source(f"gp{bit}", bit, vdd))
        lines.append(f"Bgn{bit} gn{bit} 0 V = {vdd} - v(gp{bit})")
    for bit, count in TRIM_BITS.items():
        for branch in range(count):
            follow = (trims.get(bit, 0) >> branch) & 1
            same, other = (f"gp{bit}", f"gn{bit}") if follow else (f"gn{bit}", f"gp{bit}")
            lines.append(f"Btp{bit}_{branch} tp{bit}_{branch} 0 V = v({same})")
            lines.append(f"Btn{bit}_{branch} tn{bit}_{branch} 0 V = v({other})")
    return lines


# busp gains a step of current where busn loses one
OUTPUT = "-i(Vbusp) + i(Vbusn)"


def header_lines(header_path, netlist_path):
    return [".include " + str(header_path), ".include " + str(netlist_path)]


def op_deck(header_path, netlist_path, vdd, runs):
    """One deck that runs an operating point for each (name, (code, trims))."""
    lines = ["ladder dc runs"] + header_lines(header_path, netlist_path)
    lines += circuit(vdd)
    lines += [".options reltol=1e-6 abstol=1e-14 vntol=1e-9", ".control", "set num_threads=1"]
    for name, (code, trims) in runs:
        for gate, level in settings_of(code, trims).items():
            lines.append(f"alter V{gate} dc = {level * vdd:.6g}")
        lines += ["op", f"let {name} = {OUTPUT}", f"print {name}"]
    lines += [f"echo {END}", ".endc", ".end", ""]
    return "\n".join(lines)


def sweep_deck(header_path, netlist_path, vdd, trims, data_path):
    """One deck that sweeps the code from 0 to 1023 and writes every level to data_path."""
    lines = ["ladder code sweep"] + header_lines(header_path, netlist_path)
    lines += circuit(vdd, trims)
    lines += [".options reltol=1e-6 abstol=1e-14 vntol=1e-9", ".control", "set num_threads=1"]
    lines += [f"dc Vcode 0 {CODES - 1} 1", f"let level = {OUTPUT}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {data_path} level",
              f"echo {END}", ".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(folder, label, text):
    deck_path = Path(folder) / f"{label}.sp"
    deck_path.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck_path.name], capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    (Path(folder) / f"{label}.log").write_text(log)
    if result.returncode != 0:
        raise SpiceOutputError(f"ngspice exited with {result.returncode} on {deck_path}")
    return log


def read_sweep(path):
    """Levels of codes 0 to 1023 from a wrdata file."""
    path = Path(path)
    if not path.exists():
        raise SpiceOutputError(f"{path.name} was not written")
    rows = path.read_text().split("\n")
    if not rows or rows[0].split() != ["v-sweep", "level"]:
        raise SpiceOutputError(f"{path.name}: unexpected header '{rows[0] if rows else ''}'")
    values = []
    for row in rows[1:]:
        if not row.strip():
            continue
        fields = row.split()
        if len(fields) != 2:
            raise SpiceOutputError(f"{path.name}: garbled row '{row}'")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise SpiceOutputError(f"{path.name}: garbled row '{row}'") from None
    values = np.array(values)
    if len(values) != CODES:
        raise SpiceOutputError(f"{path.name}: {len(values)} codes, expected {CODES}")
    if not np.array_equal(np.rint(values[:, 0]), np.arange(CODES)) or not np.all(np.isfinite(values)):
        raise SpiceOutputError(f"{path.name}: the codes do not run from 0 to {CODES - 1}")
    return values[:, 1]


def sweep(folder, label, header_path, netlist_path, vdd, trims):
    data_path = Path(folder) / f"{label}.data"
    data_path.unlink(missing_ok=True)
    log = run_deck(folder, label, sweep_deck(header_path, netlist_path, vdd, trims, data_path.name))
    if END not in log:
        raise SpiceOutputError(f"{label}: output ends before '{END}'")
    return read_sweep(data_path)


def weight_runs(prefix, trims):
    runs = [(f"{prefix}_zero", (0, trims))]
    runs += [(f"{prefix}_bit{bit}", (1 << bit, trims)) for bit in range(BITS)]
    return runs


def weights_from(figures, prefix):
    zero = figures[f"{prefix}_zero"]
    return np.array([figures[f"{prefix}_bit{bit}"] - zero for bit in range(BITS)])


def below_runs(prefix, trims):
    return [(f"{prefix}_below{bit}", ((1 << bit) - 1, trims)) for bit in TRIM_BITS]


def carry_weights(figures, prefix):
    """Bit weights in which each trimmed bit's carry is the step measured at its major carry.

    A unit whose switch pair is mismatched changes the ladder's conductance
    when it is steered, so the levels are not exactly the sum of the bit
    weights measured one at a time. The weight of a trimmed bit is therefore
    taken from the carry step itself, plus the weights of the bits below it.
    """
    weights = weights_from(figures, prefix)
    for bit in sorted(TRIM_BITS):
        step = figures[f"{prefix}_bit{bit}"] - figures[f"{prefix}_below{bit}"]
        weights[bit] = step + weights[:bit].sum()
    return weights


def branch_runs():
    return [(f"on{bit}_{branch}", (1 << bit, {bit: 1 << branch}))
            for bit, count in TRIM_BITS.items() for branch in range(count)]


def branch_gains(figures):
    """Weight that each trim branch adds to its bit when its code bit goes from 0 to 1.

    With the bit set, a following branch adds its current to busp where a
    complementing one took it away, and with the bit clear the reverse holds,
    so the weight changes by twice the current that the branch moves.
    """
    return {bit: np.array([2.0 * (figures[f"on{bit}_{branch}"] - figures[f"base_bit{bit}"])
                           for branch in range(count)])
            for bit, count in TRIM_BITS.items()}


def find_trims(folder, header_text, netlist_path):
    """Bit trims at typical, from DC runs of the run's own draw."""
    header_path = Path(folder) / "typical_header.spice"
    header_path.write_text(typical_header(header_text))
    runs = weight_runs("base", {}) + below_runs("base", {}) + branch_runs()
    figures = read_figures(run_deck(folder, "typical_weights",
                                    op_deck(header_path, netlist_path, TYPICAL_VDD, runs)),
                           [name for name, _ in runs], END)
    return trim.pick_codes(carry_weights(figures, "base"), branch_gains(figures))


def figures_of(levels):
    dnl, inl, lsb = linearity.dnl_inl(levels)
    return {"dnl_max": float(np.abs(dnl).max()), "inl_max": float(np.abs(inl).max()),
            "inl_rms": float(np.sqrt(np.mean(inl ** 2))), "lsb": lsb}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    picked = find_trims(folder, header_text, netlist_path)
    codes = picked["codes"]

    header_path = folder / "corner_header.spice"
    header_path.write_text(header_text)
    levels = sweep(folder, "corner_trimmed", header_path, netlist_path, vdd, codes)
    untrimmed_levels = sweep(folder, "corner_untrimmed", header_path, netlist_path, vdd, mid_codes())
    trimmed, untrimmed = figures_of(levels), figures_of(untrimmed_levels)

    lsb = trimmed["lsb"] / 2
    print(f"dnl_max_lsb = {trimmed['dnl_max']:.5f}")
    print(f"inl_max_lsb = {trimmed['inl_max']:.5f}")
    print(f"inl_rms_lsb = {trimmed['inl_rms']:.5f}")
    print(f"dnl_untrimmed_lsb = {untrimmed['dnl_max']:.5f}")
    print(f"inl_untrimmed_lsb = {untrimmed['inl_max']:.5f}")
    print(f"offset_lsb = {(levels[0] + levels[-1]) / 2 / trimmed['lsb']:.4f}")
    print(f"lsb_na = {lsb * 1e9:.5f}")
    print(f"gain_error_pct = {100 * (lsb * CODES / (REFERENCE_UA * 1e-6 * (1 - POOL_SHARE)) - 1):.4f}")
    for bit in sorted(codes):
        print(f"trim{bit}_code = {codes[bit]}")
        print(f"trim{bit}_residual_lsb = {picked['residual_lsb'][bit]:.4f}")
        if picked["clipped"][bit]:
            print(f"ladder_dnl: the trim of bit {bit} is at the end of its range", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceOutputError, ValueError, KeyError, OSError) as error:
        print(f"ladder_dnl: {error}", file=sys.stderr)
        sys.exit(1)
