"""The model against the transistor-level converter on the eight DC inputs of adc_fast.

Run by signoff as a command bench, once for each corner, from the project's
root. The adc_fast deck runs on the run's cells, and the model converts the
same inputs in the same order from one reset, with the block figures of the
same corner and no mismatch, as in adc_fast.
"""

import re
import sys

import numpy as np

from filadder import ladder_dnl, model_bench
from filadder.model_sim import ModelError, convert, write_params
from filadder.spice_output import SpiceOutputError, read_figures

# adc_fast's inputs in LSB, in the order it converts them
INPUTS_LSB = [64.3, 192.3, 259.3, 508.7, 576.3, 704.3, 764.7, 960.3]
MODEL_SEED = 1


def transistor_codes(folder, header_path, netlist_path):
    text = (model_bench.ROOT / "benches" / "adc_fast.sp").read_text().replace("$ROOT", str(model_bench.ROOT))
    # the run folder is the working directory, so the deck's own includes are made absolute
    text = re.sub(r"^\.include (?!/)(\S+)", lambda match: f".include {model_bench.ROOT / match[1]}", text, flags=re.MULTILINE)
    deck = model_bench.with_header(text, header_path, netlist_path)
    names = [f"code_{index}" for index in range(len(INPUTS_LSB))]
    figures = read_figures(ladder_dnl.run_deck(folder, "adc_fast", deck), names, "max_error_lsb")
    return [int(round(figures[name])) for name in names]


def main():
    folder, header_text, netlist_path, vdd, kelvin, vref = model_bench.corner_of_run()
    header_path = folder / "corner_header.spice"
    header_path.write_text(header_text)
    circuit = transistor_codes(folder, header_path, netlist_path)

    shared, _ = model_bench.shared_figures(folder / "nominal", header_text, netlist_path, vdd, kelvin, vref)
    levels, picked = model_bench.ladder_levels(folder / "nominal", header_text, netlist_path, vdd, vref)
    offset = model_bench.comparator_offset(folder / "nominal", folder / "nominal" / "header.spice", netlist_path, vdd)
    params = {"vref": vref, "level": list(levels), "offset": offset, "cm_span": model_bench.CM_SPAN, **shared}
    params_path = folder / "model_params.txt"
    write_params(params_path, params)
    inputs = [vref * lsb / ladder_dnl.CODES for lsb in INPUTS_LSB]
    model = convert(params_path, inputs, MODEL_SEED, folder / "model")
    if len(model) != len(inputs):
        raise ModelError(f"the model gave {len(model)} codes for {len(inputs)} inputs")

    differences = np.array(model) - np.array(circuit)
    model_bench.note(f"trims {picked['codes']}, transistor codes {circuit}, model codes {model}")
    for index, (ours, theirs) in enumerate(zip(model, circuit)):
        print(f"model_code_{index} = {ours}")
        print(f"circuit_code_{index} = {theirs}")
    print(f"code_diff_lsb = {int(np.abs(differences).max())}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, SpiceOutputError, ValueError, KeyError, OSError) as error:
        print(f"model_agree: {error}", file=sys.stderr)
        sys.exit(1)
