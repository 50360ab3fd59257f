"""Ladder DNL after trim: trims found at typical on the run's mismatch draw, held at its corner.

Run by signoff as a command bench, once for each corner and sample, from the
project's root. The DAC's output is taken at all 1024 codes from DC runs, and
figures are printed as `name = value`.

With the real output stage (the default) the cells are m2m_ladder,
dac_driver, dac_output, bias and refbuf, and the output is dacp - dacn. With
--alone the ladder is judged by itself: ideal buses at 0.6 V, an ideal 80 uA
sink and ideal gate levels, and the output is the current into busp less the
current into busn.
"""

import argparse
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
BALANCE_BITS = 7
BALANCE_MID = 2 ** (BALANCE_BITS - 1)
TYPICAL_TEMP = 27
TYPICAL_VDD = 1.8
BUS_V = 0.6
REFERENCE_UA = 80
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


def trim_pins():
    return [f"t{bit}_{branch}" for bit, count in TRIM_BITS.items() for branch in range(count)]


def balance_pins():
    return [f"bal{index}" for index in range(BALANCE_BITS)]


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


def pin_levels(code, trims, balance):
    """Input pin levels (0 or 1) of dac_driver and dac_output for one code."""
    levels = {f"d{bit}": (code >> bit) & 1 for bit in range(BITS)}
    for bit, count in TRIM_BITS.items():
        for branch in range(count):
            levels[f"t{bit}_{branch}"] = (trims.get(bit, 0) >> branch) & 1
    for index in range(BALANCE_BITS):
        levels[f"bal{index}"] = (balance >> index) & 1
    return levels


def bit_source(name, bit, vdd):
    """A source that gives bit `bit` of the swept code on node `name`."""
    return (f"B{name} {name} 0 V = {vdd} * (floor((v(code) + 0.5)/{2 ** bit})"
            f" - 2*floor((v(code) + 0.5)/{2 ** (bit + 1)}))")


class Fixture:
    """The circuit around the DAC, its static inputs and what is read as its output."""

    def __init__(self, alone):
        self.alone = alone

    def static_pins(self):
        return gate_names() if self.alone else [f"d{bit}" for bit in range(BITS)] + trim_pins() + balance_pins()

    def levels(self, code, trims, balance):
        return settings_of(code, trims) if self.alone else pin_levels(code, trims, balance)

    def circuit(self, vdd, sweep, trims=None):
        """Netlist lines; with sweep, the code inputs follow the source Vcode."""
        if self.alone:
            lines = [f"Vsupply vdd 0 {vdd}", f"Vbusp busp 0 {BUS_V}", f"Vbusn busn 0 {BUS_V}",
                     f"Isink bottom 0 {REFERENCE_UA}u",
                     "Xladder bottom busp busn vdd " + " ".join(gate_names()) + " 0 m2m_ladder"]
            swept = set()
            if sweep:
                lines.append("Vcode code 0 0")
                for bit in range(BITS):
                    lines.append(bit_source(f"gp{bit}", bit, vdd))
                    lines.append(f"Bgn{bit} gn{bit} 0 V = {vdd} - v(gp{bit})")
                    swept |= {f"gp{bit}", f"gn{bit}"}
                for bit, count in TRIM_BITS.items():
                    for branch in range(count):
                        follow = (trims.get(bit, 0) >> branch) & 1
                        same, other = (f"gp{bit}", f"gn{bit}") if follow else (f"gn{bit}", f"gp{bit}")
                        lines.append(f"Btp{bit}_{branch} tp{bit}_{branch} 0 V = v({same})")
                        lines.append(f"Btn{bit}_{branch} tn{bit}_{branch} 0 V = v({other})")
                        swept |= {f"tp{bit}_{branch}", f"tn{bit}_{branch}"}
            lines += [f"V{pin} {pin} 0 0" for pin in self.static_pins() if pin not in swept]
            return lines

        drive = ([f"d{bit}" for bit in range(BITS)] + trim_pins())
        lines = [f"Vsupply vdd 0 {vdd}", "Vref vref 0 {vref}", "Ibias vdd ibias 10u",
                 "Vslow slow 0 0", "Vrst rst_n 0 {vdd}",
                 "Xdriver vdd 0 " + " ".join(drive) + " " + " ".join(gate_names()) + " dac_driver",
                 "Xladder bottom busp busn vdd " + " ".join(gate_names()) + " 0 m2m_ladder",
                 "Xout busp busn dacp dacn vbus " + " ".join(balance_pins()) + " slow ib_out vdd 0 dac_output",
                 "Xbias ibias slow rst_n vbus vcm ib_cmp ib_ref ib_out vdd 0 bias",
                 "Xref vref bottom s rst_n ib_ref vdd 0 refbuf",
                 "Rcmp vdd ib_cmp 100k"]
        swept = set()
        if sweep:
            lines.append("Vcode code 0 0")
            for bit in range(BITS):
                lines.append(bit_source(f"d{bit}", bit, vdd))
                swept.add(f"d{bit}")
        lines += [f"V{pin} {pin} 0 0" for pin in self.static_pins() if pin not in swept]
        return lines

    def output(self):
        return "-i(Vbusp) + i(Vbusn)" if self.alone else "v(dacp) - v(dacn)"

    def imbalance(self):
        return None if self.alone else "v(busp) - v(busn)"


def header_lines(header_path, netlist_path):
    return [".include " + str(header_path), ".include " + str(netlist_path)]


def op_deck(fixture, header_path, netlist_path, vdd, runs):
    """One deck that runs an operating point for each (name, (code, trims, balance))."""
    lines = ["ladder dc runs"] + header_lines(header_path, netlist_path)
    lines += fixture.circuit(vdd, sweep=False)
    lines += [".options reltol=1e-6 abstol=1e-14 vntol=1e-9", ".control", "set num_threads=1"]
    for name, (code, trims, balance) in runs:
        for pin, level in fixture.levels(code, trims, balance).items():
            lines.append(f"alter V{pin} dc = {level * vdd:.6g}")
        lines += ["op", f"let {name} = {fixture.output()}", f"print {name}"]
        if fixture.imbalance():
            lines += [f"let {name}_imb = {fixture.imbalance()}", f"print {name}_imb"]
    lines += [f"echo {END}", ".endc", ".end", ""]
    return "\n".join(lines)


def sweep_deck(fixture, header_path, netlist_path, vdd, trims, balance, data_path):
    """One deck that sweeps the code from 0 to 1023 and writes every level to data_path."""
    lines = ["ladder code sweep"] + header_lines(header_path, netlist_path)
    lines += fixture.circuit(vdd, sweep=True, trims=trims)
    lines += [".options reltol=1e-6 abstol=1e-14 vntol=1e-9", ".control", "set num_threads=1"]
    if not fixture.alone:
        for pin, level in fixture.levels(0, trims, balance).items():
            if not pin.startswith("d"):
                lines.append(f"alter V{pin} dc = {level * vdd:.6g}")
    lines += [f"dc Vcode 0 {CODES - 1} 1", f"let level = {fixture.output()}"]
    imbalance = fixture.imbalance() or "0*v(code)"
    lines += [f"let imbalance = {imbalance}", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {data_path} level imbalance", f"echo {END}", ".endc", ".end", ""]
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
    """Levels and bus imbalance of codes 0 to 1023 from a wrdata file."""
    path = Path(path)
    if not path.exists():
        raise SpiceOutputError(f"{path.name} was not written")
    rows = path.read_text().split("\n")
    if not rows or rows[0].split() != ["v-sweep", "level", "imbalance"]:
        raise SpiceOutputError(f"{path.name}: unexpected header '{rows[0] if rows else ''}'")
    values = []
    for row in rows[1:]:
        if not row.strip():
            continue
        fields = row.split()
        if len(fields) != 3:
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
    return values[:, 1], values[:, 2]


def sweep(folder, label, fixture, header_path, netlist_path, vdd, trims, balance):
    data_path = Path(folder) / f"{label}.data"
    data_path.unlink(missing_ok=True)
    log = run_deck(folder, label, sweep_deck(fixture, header_path, netlist_path, vdd, trims, balance,
                                             data_path.name))
    if END not in log:
        raise SpiceOutputError(f"{label}: output ends before '{END}'")
    return read_sweep(data_path)


def weight_runs(prefix, trims, balance):
    runs = [(f"{prefix}_zero", (0, trims, balance))]
    runs += [(f"{prefix}_bit{bit}", (1 << bit, trims, balance)) for bit in range(BITS)]
    return runs


def weights_from(figures, prefix):
    zero = figures[f"{prefix}_zero"]
    return np.array([figures[f"{prefix}_bit{bit}"] - zero for bit in range(BITS)])


def below_runs(prefix, trims, balance):
    return [(f"{prefix}_below{bit}", ((1 << bit) - 1, trims, balance)) for bit in TRIM_BITS]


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


def branch_runs(balance):
    return [(f"on{bit}_{branch}", (1 << bit, {bit: 1 << branch}, balance))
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


BALANCE_PROBES = (0, 512, 1023)


def balance_runs():
    return [(f"bal{level}_code{code}", (code, mid_codes(), level))
            for level in (BALANCE_MID, 0) for code in BALANCE_PROBES]


def pick_balance(imbalance_mid, imbalance_low, bits=BALANCE_BITS):
    """Balance code that brings the mean bus imbalance closest to zero.

    imbalance_mid is busp - busn at the middle code and imbalance_low at code
    0, each over the same probe codes. Returns the code and whether the wanted
    code lay beyond either end of the range.
    """
    middle = 2 ** (bits - 1)
    mid, low = float(np.mean(imbalance_mid)), float(np.mean(imbalance_low))
    step = (mid - low) / middle
    if step == 0 or not np.isfinite(step):
        raise ValueError("the balance trim does not move the bus imbalance")
    wanted = middle - mid / step
    code = int(np.clip(np.rint(wanted), 0, 2 ** bits - 1))
    clipped = bool(wanted < -0.5 or wanted > 2 ** bits - 0.5)
    return code, clipped, step


def find_trims(folder, fixture, header_text, netlist_path):
    """Balance and bit trims at typical, from DC runs of the run's own draw."""
    header_path = Path(folder) / "typical_header.spice"
    header_path.write_text(typical_header(header_text))

    balance, balance_clipped, balance_step = BALANCE_MID, False, 0.0
    if not fixture.alone:
        runs = balance_runs()
        figures = read_figures(run_deck(folder, "typical_balance",
                                        op_deck(fixture, header_path, netlist_path, TYPICAL_VDD, runs)),
                               [f"{name}_imb" for name, _ in runs], END)
        balance, balance_clipped, balance_step = pick_balance(
            [figures[f"bal{BALANCE_MID}_code{code}_imb"] for code in BALANCE_PROBES],
            [figures[f"bal0_code{code}_imb"] for code in BALANCE_PROBES])

    runs = weight_runs("base", {}, balance) + below_runs("base", {}, balance) + branch_runs(balance)
    figures = read_figures(run_deck(folder, "typical_weights",
                                    op_deck(fixture, header_path, netlist_path, TYPICAL_VDD, runs)),
                           [name for name, _ in runs], END)
    picked = trim.pick_codes(carry_weights(figures, "base"), branch_gains(figures))
    picked.update(balance=balance, balance_clipped=balance_clipped, balance_step=balance_step)
    return picked


def figures_of(levels):
    dnl, inl, lsb = linearity.dnl_inl(levels)
    return {"dnl_max": float(np.abs(dnl).max()), "inl_max": float(np.abs(inl).max()),
            "inl_rms": float(np.sqrt(np.mean(inl ** 2))), "lsb": lsb}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--alone", action="store_true", help="the ladder by itself with ideal buses")
    args = parser.parse_args(argv)

    folder = Path(os.environ["SIGNOFF_DIR"])
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    fixture = Fixture(args.alone)

    picked = find_trims(folder, fixture, header_text, netlist_path)
    codes, balance = picked["codes"], picked["balance"]

    header_path = folder / "corner_header.spice"
    header_path.write_text(header_text)
    levels, imbalance = sweep(folder, "corner_trimmed", fixture, header_path, netlist_path, vdd,
                              codes, balance)
    untrimmed_levels, _ = sweep(folder, "corner_untrimmed", fixture, header_path, netlist_path, vdd,
                                mid_codes(), BALANCE_MID)
    trimmed, untrimmed = figures_of(levels), figures_of(untrimmed_levels)

    # the output rises by 2 x 3 x vref/6 over the codes, or by the divided reference current
    offset = (levels[0] + levels[-1]) / 2

    print(f"dnl_max_lsb = {trimmed['dnl_max']:.5f}")
    print(f"inl_max_lsb = {trimmed['inl_max']:.5f}")
    print(f"inl_rms_lsb = {trimmed['inl_rms']:.5f}")
    print(f"dnl_untrimmed_lsb = {untrimmed['dnl_max']:.5f}")
    print(f"inl_untrimmed_lsb = {untrimmed['inl_max']:.5f}")
    print(f"offset_lsb = {offset / trimmed['lsb']:.4f}")
    if args.alone:
        # busp gains one step of current where busn loses one
        print(f"lsb_na = {trimmed['lsb'] / 2 * 1e9:.5f}")
    else:
        # the output rises by 2 x 3 x vref/6 over the codes
        print(f"lsb_uv = {trimmed['lsb'] * 1e6:.5f}")
        print(f"gain_error_pct = {100 * (trimmed['lsb'] * CODES / vref - 1):.4f}")
        print(f"bus_imbalance_uv = {np.abs(imbalance).max() * 1e6:.3f}")
        print(f"balance_code = {balance}")
        print(f"balance_step_uv = {picked['balance_step'] * 1e6:.3f}")
        if picked["balance_clipped"]:
            print("ladder_dnl: the balance trim is at the end of its range", file=sys.stderr)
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
