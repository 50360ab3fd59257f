"""The model bench: block figures of the run's corner, fed to the real-number model.

Run by signoff as a command bench, once for each corner, from the project's
root. The ladder's levels and the comparator's offset are simulated for each
of the ten mismatch draws that ladder_dnl and comparator_offset use (seeds 1
to 10), the noise terms and time constants once without mismatch. The model
then converts a coherent sine and a slow ramp for every draw, and the worst
and best draws are printed as `name = value`.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from filadder import ladder_dnl, linearity, spectrum
from filadder.model_sim import ModelError, convert, write_params
from filadder.spice_output import SpiceOutputError, read_figures

ROOT = Path(__file__).resolve().parents[1]
DRAWS = range(1, 11)
BOLTZMANN = 1.380649e-23

# summing node capacitances (C_S, C_D and wiring, from sample_hold)
SAMPLING_CAP = 1.0e-12
COUPLING_CAP = 1.0e-12
SUMMING_CAP = 2.1e-12
# comparator figures at xp - xn reach the input multiplied by this
INPUT_GAIN = SUMMING_CAP / SAMPLING_CAP
LOAD_RESISTOR = 3 * (1.2 / 6) / (ladder_dnl.REFERENCE_UA * 1e-6) / (1 - ladder_dnl.POOL_SHARE)
# the coupling capacitor in series with the rest of the summing node, seen from dacp
DAC_CAP = COUPLING_CAP * (SUMMING_CAP - COUPLING_CAP) / SUMMING_CAP
CM_SPAN = 0.29
# the ladder's noise density is taken in a band where it is white
LADDER_NOISE_HZ = 10e6
LADDER_BAND = 1e6

SINE_SAMPLES = 4096
SINE_CYCLES = 1021
SINE_DBFS = -0.5
RAMP_PER_CODE = 64
RAMP_MARGIN_LSB = 32

END = "model_bench_done"


def draw_header(header, seed):
    """The run's header with mismatch switched on and the given seed."""
    text, switched = re.subn(r"^\.param MC_MM_SWITCH=\d", ".param MC_MM_SWITCH=1", header, flags=re.MULTILINE)
    text, seeded = re.subn(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.MULTILINE)
    if switched != 1 or seeded != 1:
        raise ValueError("the header must hold one MC_MM_SWITCH parameter and one .option seed line")
    return text


def with_header(text, header_path, netlist_path):
    """A deck's text with the run's header and cells included below its title."""
    title, _, body = text.partition("\n")
    return "\n".join([title] + ladder_dnl.header_lines(header_path, netlist_path) + [body])


def run_checked(folder, label, text, names, end):
    log = ladder_dnl.run_deck(folder, label, text)
    return read_figures(log, names, end)


# ladder levels

def ladder_levels(folder, header_text, netlist_path, vdd, vref):
    """Input-referred DAC level of every code with the trims found at typical."""
    picked = ladder_dnl.find_trims(folder, header_text, netlist_path)
    header_path = Path(folder) / "corner_header.spice"
    header_path.write_text(header_text)
    output = ladder_dnl.sweep(folder, "corner_trimmed", header_path, netlist_path, vdd, picked["codes"])

    # the steered current reaches the input through R_L, C_D and C_S, which scale it to vref over 2 I_ref (1 - p)
    full_current = 2 * ladder_dnl.REFERENCE_UA * 1e-6 * (1 - ladder_dnl.POOL_SHARE)
    levels = vref * (output - output[0]) / full_current
    return levels, picked


# comparator

def comparator_offset(folder, header_path, netlist_path, vdd):
    """(cm_drop, input-referred offset) pairs from the comparator_offset deck on this draw."""
    steps = 4
    names = [f"common_mode_v_step{step}" for step in range(steps)]
    names += [f"offset_mv_step{step}" for step in range(steps)] + ["offset_change_lsb"]
    figures = run_checked(folder, "comparator_offset",
                          with_header((ROOT / "benches" / "comparator_offset.sp").read_text(), header_path, netlist_path),
                          names, "offset_change_lsb")
    vcm = 0.82 * vdd
    pairs = []
    for step in range(steps):
        drop = vcm - figures[f"common_mode_v_step{step}"]
        # the comparator decides on xp - xn = (level - vin) / INPUT_GAIN
        pairs.append((drop, -INPUT_GAIN * figures[f"offset_mv_step{step}"] * 1e-3))
    return sorted(pairs)


def comparator_deck(header_path, netlist_path, gain_path):
    circuit = (ROOT / "benches" / "comparator_noise.sp").read_text().split(".control")[0]
    lines = [with_header(circuit, header_path, netlist_path)]
    lines += [".control", "set num_threads=1",
              "ac lin 1 1k 1k", "let gain_low = abs(v(x1.plus)-v(x1.minus))",
              "ac dec 40 1k 10g", "let gain = abs(v(x1.plus)-v(x1.minus))",
              "set wr_singlescale", f"wrdata {gain_path} gain",
              "noise v(x1.plus, x1.minus) Vsig dec 20 1 10g",
              "let preamp_noise_v = onoise_total/ac1.gain_low",
              "print preamp_noise_v", f"echo {END}", ".endc", ".end", ""]
    return "\n".join(lines)


def preamp_pole(gain_path):
    """Frequency where the preamplifier's gain falls 3 dB below its low-frequency value."""
    rows = np.loadtxt(gain_path, ndmin=2)
    # a complex frequency scale is written as real and imaginary columns
    if rows.shape[1] == 3:
        rows = rows[:, [0, 2]]
    if rows.shape[1] != 2 or len(rows) < 10 or not np.all(np.isfinite(rows)):
        raise SpiceOutputError(f"{Path(gain_path).name}: unexpected gain table")
    frequency, gain = rows[:, 0], rows[:, 1]
    below = np.nonzero(gain < gain[0] / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise SpiceOutputError("the preamplifier's gain never falls 3 dB within the sweep")
    index = below[0]
    target = math.log(gain[0] / math.sqrt(2))
    fraction = (target - math.log(gain[index - 1])) / (math.log(gain[index]) - math.log(gain[index - 1]))
    return math.exp(math.log(frequency[index - 1]) + fraction * math.log(frequency[index] / frequency[index - 1]))


def comparator_figures(folder, header_path, netlist_path):
    gain_path = Path(folder) / "preamp_gain.data"
    gain_path.unlink(missing_ok=True)
    figures = run_checked(folder, "comparator_noise", comparator_deck(header_path, netlist_path, gain_path.name),
                          ["preamp_noise_v"], END)
    if not gain_path.exists():
        raise SpiceOutputError("preamp_gain.data was not written")
    return figures["preamp_noise_v"], preamp_pole(gain_path)


# ladder and reference noise

def ladder_at(code, vdd, sink=True):
    """The ladder between ideal buses with its gates set for one code and mid-range trims."""
    kept = ("Vsupply", "Vbus", "Xladder") + (("Isink",) if sink else ())
    lines = [line + " ac 1" if line.startswith("Isink") else line
             for line in ladder_dnl.circuit(vdd) if line.startswith(kept)]
    levels = ladder_dnl.settings_of(code, ladder_dnl.mid_codes())
    return lines + [f"V{gate} {gate} 0 {level * vdd:.6g}" for gate, level in levels.items()]


def ladder_noise_deck(header_path, netlist_path, vdd):
    """Current noise of the ladder at mid code, turned into dacp - dacn by R_L."""
    lines = ["ladder noise at mid code"] + ladder_dnl.header_lines(header_path, netlist_path)
    lines += ladder_at(512, vdd)
    lines += [f"Hloadp dacn 0 Vbusp {LOAD_RESISTOR:.6g}", f"Hloadn dacp 0 Vbusn {LOAD_RESISTOR:.6g}",
              "* klu breaks .noise", ".options sparse",
              ".control", "set num_threads=1",
              f"noise v(dacp, dacn) Isink lin 11 {LADDER_NOISE_HZ - LADDER_BAND / 2:g} {LADDER_NOISE_HZ + LADDER_BAND / 2:g}",
              f"let ladder_density = onoise_total/sqrt({LADDER_BAND:g})", "print ladder_density",
              f"echo {END}", ".endc", ".end", ""]
    return "\n".join(lines)


def reference_noise_deck(header_path, netlist_path, vdd, vref):
    """Noise at s of the reference buffer in fast mode, with the ladder at code 0 as its load."""
    lines = ["reference noise"] + ladder_dnl.header_lines(header_path, netlist_path)
    lines += ladder_at(0, vdd, sink=False)
    lines += [f"Vref vref 0 dc {vref} ac 1", f"Vreset rst_n 0 {vdd}", "Ibias ib 0 10u",
              "Xreference vref bottom s rst_n ib vdd 0 refbuf",
              "* klu breaks .noise", ".options sparse",
              ".control", "set num_threads=1",
              "noise v(s) Vref dec 40 1 16meg",
              "let reference_noise_v = onoise_total", "print reference_noise_v",
              f"echo {END}", ".endc", ".end", ""]
    return "\n".join(lines)


# the model

def ramp_inputs(vref, shift=0.0):
    """A ramp over the full scale moved by shift, the comparator offset of the draw."""
    lsb = vref / ladder_dnl.CODES
    low, high = shift - RAMP_MARGIN_LSB * lsb, shift + vref + RAMP_MARGIN_LSB * lsb
    count = RAMP_PER_CODE * (ladder_dnl.CODES + 2 * RAMP_MARGIN_LSB)
    return np.linspace(low, high, count), low, high


def ramp_inl(codes, low, high):
    """Worst |INL| in LSB of the transition levels from a ramp's code density, end-point fit."""
    codes = np.asarray(codes)
    if codes.min() != 0 or codes.max() != ladder_dnl.CODES - 1:
        raise ValueError(f"the ramp reached codes {codes.min()} to {codes.max()}, not the whole range")
    below = np.array([np.count_nonzero(codes < code) for code in range(1, ladder_dnl.CODES)])
    transitions = low + (high - low) * below / len(codes)
    _, inl, _ = linearity.dnl_inl(transitions)
    return float(np.abs(inl).max())


def model_figures(folder, params, seed, vref):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / "model_params.txt"
    write_params(params_path, params)

    inputs = spectrum.sine_inputs(SINE_SAMPLES, SINE_CYCLES, vref, SINE_DBFS)
    codes = convert(params_path, inputs, seed, folder / "sine")
    figures = spectrum.analyse(codes, bits=ladder_dnl.BITS, cycles=SINE_CYCLES, samples=SINE_SAMPLES)

    # every transition moves with the offset, which can pass the margin in a bad draw
    shift = float(np.mean([value for _, value in params["offset"]]))
    inputs, low, high = ramp_inputs(vref, shift)
    codes = convert(params_path, inputs, seed + 1000, folder / "ramp")
    if len(codes) != len(inputs):
        raise ModelError(f"the ramp gave {len(codes)} codes for {len(inputs)} inputs")
    figures["inl_max_lsb"] = ramp_inl(codes, low, high)
    return figures


def note(text):
    print(f"model: {text}", file=sys.stderr)


def shared_figures(folder, header_text, netlist_path, vdd, kelvin, vref):
    """Noise terms and time constants of the corner, without mismatch."""
    folder = Path(folder)
    folder.mkdir(exist_ok=True)
    header_path = folder / "header.spice"
    header_path.write_text(header_text)
    comparator_noise, pole_hz = comparator_figures(folder, header_path, netlist_path)
    tau_dac = LOAD_RESISTOR * DAC_CAP
    ladder_density = run_checked(folder, "ladder_noise", ladder_noise_deck(header_path, netlist_path, vdd),
                                 ["ladder_density"], END)["ladder_density"]
    reference_noise = run_checked(folder, "reference_noise",
                                  reference_noise_deck(header_path, netlist_path, vdd, vref),
                                  ["reference_noise_v"], END)["reference_noise_v"]
    figures = {
        "noise_sampling": math.sqrt(2 * BOLTZMANN * kelvin * SUMMING_CAP) / SAMPLING_CAP,
        "noise_load": math.sqrt(2 * BOLTZMANN * kelvin / DAC_CAP),
        # white from the triode units, band-limited by the DAC pole
        "noise_ladder": ladder_density * math.sqrt(1 / (4 * tau_dac)),
        # the full scale follows s, so its noise reaches a mid-scale input multiplied by (vref/2)/(vref/6)
        "noise_reference": 3 * reference_noise,
        "noise_comparator": INPUT_GAIN * comparator_noise,
        "tau_dac": tau_dac,
        "tau_preamp": 1 / (2 * math.pi * pole_hz),
    }
    note("noise_sampling and noise_load are kT/C computations on the summing node capacitances, estimates")
    note("noise_ladder, noise_reference and noise_comparator are .noise estimates at this corner")
    note(f"tau_dac is R_L (C_D in series with the rest of the summing node), {tau_dac * 1e9:.2f} ns, a computation "
         "that leaves out the bus loops' settling tail")
    note(f"tau_preamp is 1/(2 pi f) at the preamplifier's -3 dB frequency of {pole_hz / 1e6:.2f} MHz from an AC run")
    return figures


def corner_of_run():
    """Run folder, header text, netlist path, vdd, temperature (K) and vref from signoff's environment."""
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(),
            os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
            float(os.environ["SIGNOFF_TEMP"]) + 273.15, float(os.environ["SIGNOFF_VREF"]))


def main():
    folder, header_text, netlist_path, vdd, kelvin, vref = corner_of_run()
    shared = shared_figures(folder / "nominal", header_text, netlist_path, vdd, kelvin, vref)
    noise = {key: value for key, value in shared.items() if key.startswith("noise_")}

    results = []
    for draw in DRAWS:
        draw_folder = folder / f"draw_{draw}"
        draw_folder.mkdir(exist_ok=True)
        text = draw_header(header_text, draw)
        header_path = draw_folder / "draw_header.spice"
        header_path.write_text(text)
        levels, picked = ladder_levels(draw_folder, text, netlist_path, vdd, vref)
        offset = comparator_offset(draw_folder, header_path, netlist_path, vdd)
        params = {"vref": vref, "level": list(levels), "offset": offset, "cm_span": CM_SPAN,
                  **shared}
        figures = model_figures(draw_folder / "model", params, draw, vref)
        dnl, inl, _ = linearity.dnl_inl(levels)
        note(f"draw {draw}: sndr {figures['sndr_db']:.2f} dB, sfdr {figures['sfdr_db']:.2f} dB, "
             f"inl {figures['inl_max_lsb']:.3f} LSB, ladder dnl {np.abs(dnl).max():.3f} LSB, "
             f"ladder inl {np.abs(inl).max():.3f} LSB, "
             f"trims {picked['codes']}, offset {[round(value * 1e3, 3) for _, value in offset]} mV")
        figures["ladder_inl_lsb"] = float(np.abs(inl).max())
        results.append((draw, figures))

    worst = min(results, key=lambda result: result[1]["sndr_db"])
    best = max(results, key=lambda result: result[1]["sndr_db"])
    print(f"sndr_db = {worst[1]['sndr_db']:.3f}")
    print(f"sndr_worst_draw = {worst[0]}")
    print(f"sfdr_worst_db = {worst[1]['sfdr_db']:.3f}")
    print(f"enob_worst = {worst[1]['enob']:.3f}")
    print(f"sndr_best_db = {best[1]['sndr_db']:.3f}")
    print(f"sndr_best_draw = {best[0]}")
    print(f"inl_max_lsb = {max(figures['inl_max_lsb'] for _, figures in results):.4f}")
    print(f"inl_best_lsb = {min(figures['inl_max_lsb'] for _, figures in results):.4f}")
    print(f"ladder_inl_max_lsb = {max(figures['ladder_inl_lsb'] for _, figures in results):.4f}")
    for key, value in noise.items():
        print(f"{key}_uv = {value * 1e6:.2f}")
    print(f"noise_total_uv = {math.sqrt(sum(value ** 2 for value in noise.values())) * 1e6:.2f}")
    print(f"tau_dac_ns = {shared['tau_dac'] * 1e9:.3f}")
    print(f"tau_preamp_ns = {shared['tau_preamp'] * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, SpiceOutputError, spectrum.SpectrumError, ValueError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
