"""Write benches/dac_balance.sp, the DAC chain driven with the converter's logic timing.

Usage: python3 -m scripts.dac_balance_deck [--check]
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "dac_balance.sp"

FIRST_TRACK = 10
# reset is held for 2 us from the operating point, as in the DC benches
RESET_TIME = 2e-6
# a logic output starts to move 0.21 ns after its clock edge starts: 0.15 ns to the input
# bridge's threshold, 10 ps in that bridge and 50 ps in d_cosim
LOGIC_DELAY = "0.21n"
RAMP = "0.3n"

# the held trim codes of bits 9 to 6 (158, 71, 17, 8) and the balance code (66)
TRIMS = {"t9": 158, "t8": 71, "t7": 17, "t6": 8}
TRIM_WIDTHS = {"t9": 8, "t8": 7, "t7": 5, "t6": 4}
BALANCE_CODE = 66


@dataclass
class Frame:
    kind: str
    level: float
    trials: list


@dataclass
class Mode:
    name: str
    clock: float
    cycles: int
    step: str
    frames: list


def search(level):
    """Trial codes of an ideal SAR for an input level in LSB."""
    result = 0
    trials = []
    for bit in range(9, -1, -1):
        trial = result | (1 << bit)
        trials.append(trial)
        if level >= trial:
            result = trial
    return trials


def frames_for(levels):
    frames = [Frame("search", level, search(level)) for level in levels]
    # the half-scale step held for five cycles, then a step to 1023 and a full-scale step down
    # to 0; the input keeps xp - xn within the half scale that a search reaches
    frames.append(Frame("msb", 511.6, [512] * 5 + [1023] * 3 + [0] * 2))
    return frames


# slow frames take 20 us each, so slow mode converts only the input nearest the MSB trial
MODES = [
    Mode("fast", 6e6, 12, "1n", frames_for([64.3, 508.7, 1019.7])),
    Mode("slow", 1.5e6, 30, "2n", frames_for([508.7])),
]


def first_track(mode):
    """Half-cycle index of the rising edge that starts the first frame's track.

    Edge h of the clock source starts at tdelay + h tclk/2 with tdelay = tclk/2. The logic
    leaves reset at the first rising edge after the release and starts tracking two rising
    edges later."""
    period = 1 / mode.clock
    delay = period / 2
    first_rise = math.floor((RESET_TIME - delay) / period) + 1
    return 2 * (first_rise + 2)


def track_edge(mode, frame):
    return first_track(mode) + 2 * mode.cycles * frame


def cycle_edge(mode, frame, cycle):
    """Half-cycle index of the rising edge that starts a cycle of a frame."""
    start = track_edge(mode, frame)
    if cycle >= FIRST_TRACK:
        return start + 2 * (cycle - FIRST_TRACK)
    return start + 2 * (mode.cycles - FIRST_TRACK + cycle)


def waveforms(mode):
    """{line: [(half-cycle index, level 0 or 1)]} of every logic output, and the input levels."""
    last = mode.cycles - 1
    lines = {"sample": [], "strobe_en": [], "balance_en": [(0, 1), (first_track(mode), 0)],
             "slow": [(first_track(mode), 1)] if mode.name == "slow" else []}
    for bit in range(10):
        lines[f"d{bit}"] = []
    code = 0
    for number, frame in enumerate(mode.frames):
        lines["sample"] += [(track_edge(mode, number), 1), (cycle_edge(mode, number, last) + 1, 0)]
        lines["balance_en"] += [(cycle_edge(mode, number, last), 1), (cycle_edge(mode, number, last) + 1, 0)]
        lines["strobe_en"] += [(cycle_edge(mode, number, 0), 1), (cycle_edge(mode, number, FIRST_TRACK) + 2 * mode.cycles, 0)]
        for cycle, trial in list(enumerate(frame.trials)) + [(FIRST_TRACK, 0)]:
            edge = cycle_edge(mode, number, cycle)
            if cycle == FIRST_TRACK:
                edge += 2 * mode.cycles
            for bit in range(10):
                if (trial >> bit) & 1 != (code >> bit) & 1:
                    lines[f"d{bit}"].append((edge, (trial >> bit) & 1))
            code = trial
    return lines


def input_changes(mode):
    """[(hold half-cycle index, next level)]: the input moves 30 ns after each hold."""
    last = mode.cycles - 1
    return [(cycle_edge(mode, number, last) + 1, mode.frames[number + 1].level)
            for number in range(len(mode.frames) - 1)]


def stop_edge(mode):
    """Half-cycle index of the rising edge after the last frame's cycle 9."""
    return cycle_edge(mode, len(mode.frames) - 1, 9) + 2


def wrap(head, points):
    text = [head + " pwl("]
    line = text[0]
    out = []
    for point in points:
        if len(line) + len(point) + 1 > 96:
            out.append(line.rstrip())
            line = "+ "
        line += point + " "
    out.append(line.rstrip() + ")")
    return out


def logic_source(name, mode, changes, node, plus):
    high = f"{{high_{mode.name}}}"
    points = [f"0 {high if changes and changes[0][0] == 0 else 0}"]
    level = 1 if changes and changes[0][0] == 0 else 0
    for edge, value in changes:
        if edge == 0:
            continue
        before, after = (high if level else "0"), (high if value else "0")
        start = f"edge_{mode.name}({edge})"
        points.append(f"{{{start}}} {before} {{{start} + {RAMP}}} {after}")
        level = value
    if len(points) == 1:
        return [f"V{name}_{mode.name} {plus} {node} {points[0].split()[1]}"]
    return wrap(f"V{name}_{mode.name} {plus} {node}", points)


def input_source(mode, plus, node):
    scale = "fastrun" if mode.name == "fast" else "(1 - fastrun)"
    level = mode.frames[0].level
    points = [f"0 {{{level}*lsb*{scale}}}"]
    for edge, value in input_changes(mode):
        start = f"edge_{mode.name}({edge})"
        points.append(f"{{{start} + 30n}} {{{level}*lsb*{scale}}} {{{start} + 40n}} {{{value}*lsb*{scale}}}")
        level = value
    return wrap(f"Vin_{mode.name} {plus} {node}", points)


def trim_sources():
    lines = []
    for group, code in TRIMS.items():
        for bit in range(TRIM_WIDTHS[group]):
            lines.append(f"V{group}_{bit} {group}_{bit} 0 {'{vdd}' if (code >> bit) & 1 else 0}")
    for bit in range(7):
        lines.append(f"Vbal{bit} bal{bit} 0 {'{vdd}' if (BALANCE_CODE >> bit) & 1 else 0}")
    return lines


def mode_constants(mode):
    frames = mode.frames
    return [
        f"    let tclk = 1/{mode.clock:g}",
        f"    let cycles = {mode.cycles}",
        f"    let first = {first_track(mode)}",
        f"    let frames = {len(frames)}",
        f"    let searches = {sum(frame.kind == 'search' for frame in frames)}",
        f"    let msb_frame = {[frame.kind for frame in frames].index('msb')}",
        f"    tran 0.2n {(stop_edge(mode) + 1) / 2 / mode.clock + 1e-9:.9g} 0 {mode.step}",
    ]


def deck():
    out = [
        "dac_balance: bus balance at the comparator strobes, DAC chain with SAR searches in fast and slow mode",
        "* written by scripts/dac_balance_deck.py",
        "",
        "* each mode runs from its own operating point with reset held; fastrun selects the sources",
        "* of one mode and zeroes the other's, which sit in series with them",
        ".param fastrun = 1",
        ".param high_fast = {vdd*fastrun} high_slow = {vdd*(1 - fastrun)}",
        ".param lsb = {vref/1024}",
        f".param trst = {RESET_TIME:g}",
    ]
    for mode in MODES:
        out.append(f".param tclk_{mode.name} = {{1/{mode.clock:g}}} tdelay_{mode.name} = {{tclk_{mode.name}/2}}")
    out.append(f"* a logic output starts {LOGIC_DELAY}s after its clock edge starts, as through the bridges and d_cosim")
    for mode in MODES:
        out.append(f".func edge_{mode.name}(h) {{tdelay_{mode.name} + h*tclk_{mode.name}/2 + {LOGIC_DELAY}}}")
    out.append(".csparam threshold = {vdd/2}")
    out.append(".csparam vr6 = {vref/6}")
    out += [
        "",
        "* supply, reference, bias current, reset",
        "Vsupply vdd 0 {vdd}",
        "Vref_src vref_src 0 {vref}",
        "Rref_src vref_src vref 100",
        "Ibias vdd ibias 10u",
        "Vrst rst_src 0 pwl(0 0 {trst} 0 {trst + 1n} {vdd})",
        "Rrst rst_src rst_n 1k",
        "Xbuf_reset rst_n rst_buf vdd 0 logic_buffer",
        "",
        "* clock",
    ]
    fast, slow = MODES
    out.append(f"Vclk_fast clk_mid 0 pulse(0 {{high_fast}} {{tdelay_fast}} 0.3n 0.3n {{tclk_fast/2 - 0.3n}} {{tclk_fast}})")
    out.append(f"Vclk_slow clk_src clk_mid pulse(0 {{high_slow}} {{tdelay_slow}} 0.3n 0.3n {{tclk_slow/2 - 0.3n}} {{tclk_slow}})")
    out += ["Rclk clk_src clk 50", "Xbuf_clk clk clk_buf vdd 0 logic_buffer"]

    fast_lines, slow_lines = waveforms(fast), waveforms(slow)
    out += ["", "* logic outputs through the converter's buffers"]
    for line in fast_lines:
        out += logic_source(line, fast, fast_lines[line], "0", f"{line}_mid")
        out += logic_source(line, slow, slow_lines[line], f"{line}_mid", f"{line}_src")
        out.append(f"Xbuf_{line} {line}_src {line} vdd 0 logic_buffer")

    out += ["", "* input through the converter's 1 kohm"]
    out += input_source(fast, "vin_mid", "0")
    out += input_source(slow, "vin_src", "vin_mid")
    out += ["Rin vin_src vin 1k", "", "* held trim and balance codes"]
    out += trim_sources()
    trims = " ".join(f"{group}_{bit}" for group in TRIMS for bit in range(TRIM_WIDTHS[group]))
    gates = " ".join(f"gp{bit} gn{bit}" for bit in range(10))
    trim_gates = " ".join(f"tp{group[1]}_{bit} tn{group[1]}_{bit}" for group in TRIMS for bit in range(TRIM_WIDTHS[group]))
    out += ["", "* DAC chain with its loads, in filadder's order",
            "Xsh vin vcm dacp dacn xp xn sample vdd 0 sample_hold",
            "Xcmp xn xp clk_buf strobe_en cmp ib_cmp vdd 0 comparator",
            "Xbias ibias slow rst_buf vbus vcm ib_cmp ib_ref ib_out vdd 0 bias",
            "Xref vref bottom s rst_buf ib_ref vdd 0 refbuf"]
    out += wrap_plain("Xout busp busn dacp dacn vbus bal0 bal1 bal2 bal3 bal4 bal5 bal6 slow balance_en ib_out vdd 0 dac_output")
    out += wrap_plain(f"Xdrv vdd 0 {' '.join(f'd{bit}' for bit in range(10))} {trims} {gates} {trim_gates} dac_driver")
    out += wrap_plain(f"Xladder bottom busp busn vdd {gates} {trim_gates} 0 m2m_ladder")
    out += [
            "",
            "* the default sparse solver: from this operating point KLU failed the first time step at",
            "* the fast corner, and at tt it took twelve times the iterations a step with the blocks",
            "* in another order",
            ".options method=gear",
            ".save v(busp) v(busn) v(xp) v(xn) v(clk_buf) v(s)",
            ""]
    out += CONTROL_HEAD
    for index, mode in enumerate(MODES):
        out.append(f"  if mode = {index}")
        if index > 0:
            out += ["    alterparam fastrun = 0", "    reset"]
        out += mode_constants(mode)
        out.append("  end")
    out += CONTROL_BODY
    return "\n".join(out) + "\n"


def wrap_plain(text):
    words = text.split()
    out, line = [], words[0]
    for word in words[1:]:
        if len(line) + len(word) + 1 > 96:
            out.append(line)
            line = "+ " + word
        else:
            line += " " + word
    out.append(line)
    return out


CONTROL_HEAD = """.control
set num_threads=1
let worst = vector(2)
let worst_search = 0
let msb_error = vector(2)
let mode = 0
while mode < 2""".splitlines()

CONTROL_BODY = """
  * the operating point with reset held must have settled the reference
  let s_start = -1
  meas tran s_start find v(s) at=1n
  if s_start < 0 | abs(s_start/vr6 - 1) > 0.01
    echo "dac_balance: s at the start of mode $&mode is $&s_start V, not within 1 % of vref/6"
    quit 1
  end

  * each strobe is the falling edge of the buffered clock in cycles 0 to 9
  let f = 0
  while f < frames
    let strobes = vector(10)
    let frame_worst = 0
    let frame_strobe = -1
    let k = 0
    while k < 10
      let h = first + 2*cycles*f + 2*(cycles - 10 + k) + 1
      let tnominal = tclk/2 + h*tclk/2
      let tfrom = tnominal - 2e-9
      let tstrobe = -1
      meas tran tstrobe when v(clk_buf)=$&threshold fall=1 td=$&tfrom
      if tstrobe < tnominal | tstrobe > tnominal + 2e-9
        echo "dac_balance: no strobe edge near $&tnominal s in mode $&mode"
        quit 1
      end
      * control vectors named after a node would hide its waveform
      let bus_plus = -1
      let bus_minus = -1
      let sum_plus = -1
      let sum_minus = -1
      meas tran bus_plus find v(busp) at=$&tstrobe
      meas tran bus_minus find v(busn) at=$&tstrobe
      meas tran sum_plus find v(xp) at=$&tstrobe
      meas tran sum_minus find v(xn) at=$&tstrobe
      if bus_plus < 0 | bus_minus < 0 | sum_plus < 0 | sum_minus < 0
        echo "dac_balance: no bus or summing node value at $&tstrobe s in mode $&mode"
        quit 1
      end
      let imbalance = 1e6*abs(bus_plus - bus_minus)
      let strobes[k] = sum_plus - sum_minus
      if imbalance > frame_worst
        let frame_worst = imbalance
        let frame_strobe = k
      end
      let k = k + 1
    end
    echo "frame $&f of mode $&mode: largest bus imbalance $&frame_worst uV at strobe $&frame_strobe"
    if frame_worst > worst[mode]
      let worst[mode] = frame_worst
    end
    if f < searches & frame_worst > worst_search
      let worst_search = frame_worst
    end

    * the half-scale step against its value four cycles later, over the bit-0 step from the
    * settled code 1023 to code 0
    if f = msb_frame
      let bit0 = (strobes[7] - strobes[9])/1023
      if abs(bit0) < 1e-6
        echo "dac_balance: no bit-0 step in the MSB frame of mode $&mode"
        quit 1
      end
      let msb_error[mode] = (strobes[0] - strobes[4])/bit0
      let bit0_uv = 1e6*bit0
      echo "bit-0 step at xp - xn in mode $&mode: $&bit0_uv uV"
    end
    let f = f + 1
  end
  let mode = mode + 1
end

let fast_uv = worst[0]
let slow_uv = worst[1]
let max_uv = vecmax(worst)
let msb_fast = msb_error[0]
let msb_slow = msb_error[1]
let msb = msb_fast
if abs(msb_slow) > abs(msb_fast)
  let msb = msb_slow
end
echo "bus_imbalance_fast_uv = $&fast_uv"
echo "bus_imbalance_slow_uv = $&slow_uv"
echo "bus_imbalance_search_uv = $&worst_search"
echo "bus_imbalance_max_uv = $&max_uv"
echo "msb_settle_error_fast_lsb = $&msb_fast"
echo "msb_settle_error_slow_lsb = $&msb_slow"
echo "msb_settle_error_lsb = $&msb"
.endc
.end""".splitlines()


def main(argv):
    text = deck()
    if argv[1:] == ["--check"]:
        if not DECK.is_file() or DECK.read_text() != text:
            print(f"{DECK.relative_to(ROOT)} differs from what scripts/dac_balance_deck.py writes", file=sys.stderr)
            return 1
        return 0
    if argv[1:]:
        print(__doc__, file=sys.stderr)
        return 2
    DECK.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
