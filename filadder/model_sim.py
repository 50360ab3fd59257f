"""The real-number SystemVerilog model of the converter, run in Icarus."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [
    ROOT / "rtl" / "sar_logic.sv",
    ROOT / "model" / "filadder_model.sv",
    ROOT / "model" / "model_top.sv",
]

CODES = 1024
SCALARS = [
    "vref",
    "cm_span",
    "noise_sampling",
    "noise_dac",
    "noise_reference",
    "noise_comparator",
    "tau_dac",
    "tau_preamp",
]
KEYS = SCALARS + ["offset", "level"]


class ModelError(RuntimeError):
    """The model could not be set up, compiled or run, or its output is short."""


def quiet_params(vref, levels, offset, cm_span=0.29):
    """A parameter set without noise and with the DAC and preamplifier settled."""
    params = {"vref": vref, "level": list(levels), "offset": list(offset), "cm_span": cm_span}
    params.update({key: 0.0 for key in SCALARS if key.startswith(("noise_", "tau_"))})
    return params


def _number(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{what} is not finite: {value!r}")
    return number


def check_params(params):
    """A clean copy of a parameter set, or ModelError naming what is wrong."""
    if not isinstance(params, dict):
        raise ModelError("the parameters must be a dict")
    unknown = sorted(set(params) - set(KEYS))
    if unknown:
        raise ModelError(f"unknown parameter keys: {', '.join(unknown)}")
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ModelError(f"missing parameter keys: {', '.join(missing)}")

    clean = {key: _number(params[key], key) for key in SCALARS}
    if clean["vref"] <= 0:
        raise ModelError(f"vref must be positive, not {clean['vref']}")
    for key in SCALARS[2:]:
        if clean[key] < 0:
            raise ModelError(f"{key} must not be negative, not {clean[key]}")

    try:
        levels = list(params["level"])
    except TypeError:
        raise ModelError("level must be a sequence of floats") from None
    if len(levels) != CODES:
        raise ModelError(f"level has {len(levels)} entries, expected {CODES}")
    clean["level"] = [_number(value, f"level[{code}]") for code, value in enumerate(levels)]

    try:
        pairs = [tuple(pair) for pair in params["offset"]]
    except TypeError:
        raise ModelError("offset must be a list of (cm_drop, offset) pairs") from None
    if not pairs:
        raise ModelError("offset needs at least one (cm_drop, offset) pair")
    offset = []
    for index, pair in enumerate(pairs):
        if len(pair) != 2:
            raise ModelError(f"offset[{index}] is not a (cm_drop, offset) pair")
        offset.append((_number(pair[0], f"offset[{index}] cm_drop"),
                       _number(pair[1], f"offset[{index}] offset")))
    drops = [drop for drop, _ in offset]
    if any(later <= earlier for earlier, later in zip(drops, drops[1:])):
        raise ModelError("the cm_drop values of offset must rise")
    clean["offset"] = offset
    return clean


def write_params(path, params):
    """Write the text file that the model reads."""
    clean = check_params(params)
    lines = [f"{key} {clean[key]!r}" for key in SCALARS]
    lines.append(f"offset {len(clean['offset'])}")
    lines += [f"{drop!r} {value!r}" for drop, value in clean["offset"]]
    lines.append(f"level {CODES}")
    lines += [repr(value) for value in clean["level"]]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """The parameter set of a file written by write_params."""
    path = Path(path)
    try:
        words = path.read_text().split()
    except OSError as error:
        raise ModelError(f"cannot read the parameter file {path}: {error.strerror}") from None

    params = {}
    position = 0

    def take(what):
        nonlocal position
        if position >= len(words):
            raise ModelError(f"{path}: the file ends inside {what}")
        position += 1
        return words[position - 1]

    def count(key):
        word = take(key)
        if not word.isdigit():
            raise ModelError(f"{path}: '{key}' lacks its count (read {word!r})")
        return int(word)

    try:
        while position < len(words):
            key = take("a key")
            if key in params:
                raise ModelError(f"{path}: '{key}' is given twice")
            if key in SCALARS:
                params[key] = _number(take(key), key)
            elif key == "offset":
                params[key] = [(_number(take(key), "offset cm_drop"), _number(take(key), "offset"))
                               for _ in range(count(key))]
            elif key == "level":
                params[key] = [_number(take(key), "level") for _ in range(count(key))]
            else:
                raise ModelError(f"unknown key {key!r}")
        return check_params(params)
    except ModelError as error:
        message = str(error)
        if not message.startswith(str(path)):
            message = f"{path}: {message}"
        raise ModelError(message) from None


def _run(command, folder, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=3600)
    except FileNotFoundError:
        raise ModelError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{what} did not finish within an hour") from None
    if result.returncode != 0:
        output = (result.stdout + result.stderr).strip().splitlines()
        tail = "\n".join(output[-20:])
        raise ModelError(f"{what} failed (exit {result.returncode}):\n{tail}")
    return result


def compile_model(folder, sources=SOURCES, top="model_top"):
    """Compile the model for Icarus in folder, returning the vvp file."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    _run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(source) for source in sources],
         folder, "compiling the model")
    return image


def convert(params_path, inputs, seed, folder, slow=False):
    """Codes of the model for inputs (V), one conversion each, from one reset."""
    read_params(params_path)
    inputs = [_number(value, f"input {index}") for index, value in enumerate(inputs)]
    if not inputs:
        raise ModelError("no inputs to convert")
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise ModelError(f"the seed must be an int, not {seed!r}")

    folder = Path(folder)
    image = compile_model(folder)

    # the first frame after reset is a dummy one that holds the first input
    frames = [inputs[0]] + inputs
    inputs_path = folder / "model_inputs.txt"
    codes_path = folder / "model_codes.txt"
    inputs_path.write_text(f"{len(frames)}\n" + "\n".join(repr(value) for value in frames) + "\n")
    codes_path.unlink(missing_ok=True)

    _run(["vvp", "-n", str(image),
          f"+params={Path(params_path).resolve()}",
          f"+inputs={inputs_path.resolve()}",
          f"+codes={codes_path.resolve()}",
          f"+seed={seed & (2 ** 64 - 1):x}",
          f"+slow={int(bool(slow))}"],
         folder, "the model run")

    if not codes_path.exists():
        raise ModelError(f"the model wrote no codes ({codes_path})")
    codes = read_codes(codes_path)
    outside = [frame for frame in codes if frame >= len(frames)]
    if outside:
        raise ModelError(f"{codes_path}: a code for frame {outside[0]}, beyond the {len(frames)} frames run")
    missing = [frame for frame in range(1, len(frames)) if frame not in codes]
    if missing:
        raise ModelError(f"the model gave no code for {len(missing)} of {len(inputs)} inputs "
                         f"(first missing: input {missing[0] - 1})")
    return [codes[frame] for frame in range(1, len(frames))]


def read_codes(path):
    """The codes of a model run's code file, keyed by the number of their hold."""
    codes = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 3 or fields[0] != "code" or not all(f.isdigit() for f in fields[1:]):
            raise ModelError(f"{path}:{number}: unreadable line {line!r}")
        frame, code = int(fields[1]), int(fields[2])
        if frame in codes or code >= CODES:
            raise ModelError(f"{path}:{number}: unexpected line {line!r}")
        codes[frame] = code
    return codes


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Convert a list of input voltages with the model.")
    parser.add_argument("params", help="parameter file written by write_params")
    parser.add_argument("inputs", help="text file of input voltages, one a line")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--slow", action="store_true", help="slow mode at 1.5 MHz")
    parser.add_argument("--folder", default=str(ROOT / "build" / "model"))
    args = parser.parse_args(argv)
    try:
        inputs = Path(args.inputs).read_text().split()
        codes = convert(args.params, inputs, args.seed, args.folder, args.slow)
    except OSError as error:
        print(f"model: cannot read {args.inputs}: {error.strerror}", file=sys.stderr)
        return 1
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for value, code in zip(inputs, codes):
        print(value, code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
