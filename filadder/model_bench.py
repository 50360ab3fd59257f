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

# the DAC chain's noise, fast mode
CLOCK_HZ = 6e6
STROBES = 10
# trim and balance codes of the ladder without mismatch, as in the converter testbenches
NOMINAL_TRIMS = {9: 158, 8: 71, 7: 17, 6: 8}
BALANCE_CODE = 66
BALANCE_BITS = 7
HOLD_CODE = 0
STROBE_CODE = 512
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 1e9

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


# DAC chain and reference noise

def ladder_at(code, vdd):
    """The ladder between ideal buses with its gates set for one code and mid-range trims."""
    lines = [line for line in ladder_dnl.circuit(vdd) if line.startswith(("Vsupply", "Vbus", "Xladder"))]
    levels = ladder_dnl.settings_of(code, ladder_dnl.mid_codes())
    return lines + [f"V{gate} {gate} 0 {level * vdd:.6g}" for gate, level in levels.items()]


def bit_sources(name, code, bits, vdd):
    return [f"V{name}{bit} {name}{bit} 0 {vdd * ((code >> bit) & 1):.6g}" for bit in range(bits)]


def chain_lines(vdd, vref, code):
    """The DAC chain as the top level wires it, tracking in fast mode with the DAC at a code."""
    lines = [f"Vsupply vdd 0 {vdd}", f"Vref_source vref_source 0 dc {vref} ac 1", "Rref_source vref_source vref 100",
             "Ibias vdd ibias 10u", f"Vin vin_source 0 {vref / 2}", "Rin vin_source vin 1k",
             "Vclock clk 0 0", f"Vsample sample 0 {vdd}", "Vslow slow 0 0", "Vstrobe strobe_en 0 0",
             f"Vbalance balance_en 0 {vdd}", f"Vreset rst_n 0 {vdd}"]
    lines += bit_sources("d", code, ladder_dnl.BITS, vdd)
    for bit, count in ladder_dnl.TRIM_BITS.items():
        lines += bit_sources(f"t{bit}_", NOMINAL_TRIMS[bit], count, vdd)
    lines += bit_sources("bal", BALANCE_CODE, BALANCE_BITS, vdd)

    data = " ".join(f"d{bit}" for bit in range(ladder_dnl.BITS))
    trims = " ".join(f"t{bit}_{branch}" for bit, count in ladder_dnl.TRIM_BITS.items() for branch in range(count))
    gates = " ".join(ladder_dnl.gate_names())
    balance = " ".join(f"bal{bit}" for bit in range(BALANCE_BITS))
    lines += ["Xbias ibias slow rst_n vbus vcm ib_cmp ib_ref ib_out vdd 0 bias",
              "Xreference vref bottom s rst_n ib_ref vdd 0 refbuf",
              f"Xdriver vdd 0 {data} {trims} {gates} dac_driver",
              f"Xladder bottom busp busn vdd {gates} 0 m2m_ladder",
              f"Xoutput busp busn dacp dacn vbus {balance} slow balance_en ib_out vdd 0 dac_output",
              "Xsampler vin vcm dacp dacn xp xn sample vdd 0 sample_hold",
              "Xcomparator xn xp clk strobe_en out ib_cmp vdd 0 comparator"]
    return lines


def dac_noise_deck(header_path, netlist_path, vdd, vref, code, spectrum_path, held):
    """Noise density with the DAC chain at one code: of dacp - dacn, or of what the hold leaves on the summing nodes.

    A hold freezes the summing nodes' charge, which carries dacp - dacn less
    C_sum / C_D times xp - xn, so the reset switches filter what is held.
    """
    lines = [f"dac chain noise at code {code}"] + ladder_dnl.header_lines(header_path, netlist_path)
    lines += chain_lines(vdd, vref, code)
    if held:
        lines += ["Eheld output output_low dacp dacn 1", f"Esumming output_low 0 xp xn {-SUMMING_CAP / COUPLING_CAP:g}"]
        output = "v(output)"
    else:
        output = "v(dacp, dacn)"
    lines += ["* klu breaks .noise", ".options sparse",
              ".control", "set num_threads=1",
              f"noise {output} Vref_source dec 20 {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
              "setplot noise1", "set wr_singlescale", f"wrdata {spectrum_path} onoise_spectrum",
              "setplot noise2", "let dac_output_noise_v = onoise_total", "print dac_output_noise_v",
              f"echo {END}", ".endc", ".end", ""]
    return "\n".join(lines)


def read_spectrum(path):
    """(frequency, density) of a noise spectrum written by wrdata."""
    path = Path(path)
    if not path.exists():
        raise SpiceOutputError(f"{path.name} was not written")
    try:
        rows = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise SpiceOutputError(f"{path.name}: garbled spectrum") from None
    if rows.shape[1] != 2 or len(rows) < 20 or not np.all(np.isfinite(rows)):
        raise SpiceOutputError(f"{path.name}: unexpected spectrum table")
    frequency, density = rows[:, 0], rows[:, 1]
    if np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0) or np.any(density < 0):
        raise SpiceOutputError(f"{path.name}: the frequencies do not rise or a density is negative")
    return frequency, density


def sampled_noise(frequency, strobe_density, hold_density, tau_preamp, delays):
    """Worst rms over the strobes of the noise that the summing nodes hold against each decision.

    The summing nodes take the DAC's output at the hold and again, through the
    preamplifier, at a strobe `delay` later, so a decision sees the difference
    of the two samples. Each sample is weighted by 1 - cos(2 pi f delay), which
    removes what the two share below 1/delay and counts each once above it.
    """
    # twenty steps to each period of the longest delay's cosine, and a thousand to the band at least
    step = min(1 / (20 * max(delays)), (frequency[-1] - frequency[0]) / 1000)
    grid = np.arange(frequency[0], frequency[-1], step)

    def power(density):
        return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-30) ** 2)))

    preamp = 1 / (1 + (2 * math.pi * grid * tau_preamp) ** 2)
    both = power(strobe_density) * preamp + power(hold_density)
    worst = 0.0
    for delay in delays:
        weight = 1 - np.cos(2 * math.pi * grid * delay)
        worst = max(worst, float(np.sum(both * weight) * step))
    return math.sqrt(worst)


def strobe_delays():
    """Time from the hold to each strobe, fast mode: the strobes fall one clock cycle apart after it."""
    return [(strobe + 1) / CLOCK_HZ for strobe in range(STROBES)]


def dac_noise(folder, header_path, netlist_path, vdd, vref, tau_preamp):
    """Input-referred noise of the DAC chain at the decisions, and the rms of each spectrum."""
    spectra, totals = {}, {}
    for code, held in ((HOLD_CODE, True), (STROBE_CODE, False)):
        label = f"dac_noise_{'hold' if held else 'strobe'}"
        path = Path(folder) / f"{label}.data"
        path.unlink(missing_ok=True)
        figures = run_checked(folder, label,
                              dac_noise_deck(header_path, netlist_path, vdd, vref, code, path.name, held),
                              ["dac_output_noise_v"], END)
        spectra[held] = read_spectrum(path)
        totals["hold" if held else "strobe"] = figures["dac_output_noise_v"]
    frequency = spectra[False][0]
    if not np.array_equal(frequency, spectra[True][0]):
        raise SpiceOutputError("the two DAC noise spectra have different frequencies")
    # C_D equals C_S, so dacp - dacn reaches the input one to one
    noise = sampled_noise(frequency, spectra[False][1], spectra[True][1], tau_preamp, strobe_delays())
    return noise, totals


def reference_noise_deck(header_path, netlist_path, vdd, vref):
    """Noise at s of the reference buffer in fast mode, with the ladder at code 0 as its load."""
    lines = ["reference noise"] + ladder_dnl.header_lines(header_path, netlist_path)
    lines += ladder_at(0, vdd)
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
    """Noise terms and time constants of the corner without mismatch, and the DAC chain's output noise."""
    folder = Path(folder)
    folder.mkdir(exist_ok=True)
    header_path = folder / "header.spice"
    header_path.write_text(header_text)
    comparator_noise, pole_hz = comparator_figures(folder, header_path, netlist_path)
    tau_preamp = 1 / (2 * math.pi * pole_hz)
    tau_dac = LOAD_RESISTOR * DAC_CAP
    dac, dac_output = dac_noise(folder, header_path, netlist_path, vdd, vref, tau_preamp)
    reference_noise = run_checked(folder, "reference_noise",
                                  reference_noise_deck(header_path, netlist_path, vdd, vref),
                                  ["reference_noise_v"], END)["reference_noise_v"]
    figures = {
        "noise_sampling": math.sqrt(2 * BOLTZMANN * kelvin * SUMMING_CAP) / SAMPLING_CAP,
        "noise_dac": dac,
        # the full scale follows s, so its noise reaches a mid-scale input multiplied by (vref/2)/(vref/6)
        "noise_reference": 3 * reference_noise,
        "noise_comparator": INPUT_GAIN * comparator_noise,
        "tau_dac": tau_dac,
        "tau_preamp": tau_preamp,
    }
    note("noise_sampling is a kT/C computation on the summing node capacitance, an estimate")
    note("noise_dac, noise_reference and noise_comparator are .noise estimates at this corner")
    note(f"noise_dac is the DAC chain's noise, tracking, held on the summing nodes at code {HOLD_CODE} and at "
         f"dacp - dacn through the preamplifier's pole at code {STROBE_CODE}, as the worst strobe sees the two")
    note(f"tau_dac is R_L (C_D in series with the rest of the summing node), {tau_dac * 1e9:.2f} ns, a computation "
         "that leaves out the bus loops' settling tail")
    note(f"tau_preamp is 1/(2 pi f) at the preamplifier's -3 dB frequency of {pole_hz / 1e6:.2f} MHz from an AC run")
    return figures, dac_output


def corner_of_run():
    """Run folder, header text, netlist path, vdd, temperature (K) and vref from signoff's environment."""
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(),
            os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
            float(os.environ["SIGNOFF_TEMP"]) + 273.15, float(os.environ["SIGNOFF_VREF"]))


def main():
    folder, header_text, netlist_path, vdd, kelvin, vref = corner_of_run()
    shared, dac_output = shared_figures(folder / "nominal", header_text, netlist_path, vdd, kelvin, vref)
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
    for sample, value in dac_output.items():
        print(f"dac_noise_{sample}_output_uv = {value * 1e6:.2f}")
    print(f"tau_dac_ns = {shared['tau_dac'] * 1e9:.3f}")
    print(f"tau_preamp_ns = {shared['tau_preamp'] * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, SpiceOutputError, spectrum.SpectrumError, ValueError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
