"""The logic bench: sar_logic around the noise-free model, and the reset test."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from filadder.model_sim import CODES, ROOT, ModelError, _run, compile_model, quiet_params, write_params

BENCH_SEEDS = [1, 2, 3, 4]
RESET_SEED = 5
LEVEL_SEED = 2024

BENCH_SOURCES = [ROOT / "rtl" / "sar_logic.sv", ROOT / "model" / "filadder_model.sv",
                 ROOT / "tests" / "rtl" / "logic_bench.sv"]
RESET_SOURCES = [ROOT / "rtl" / "sar_logic.sv", ROOT / "tests" / "rtl" / "logic_reset.sv"]


def bench_params(vref=1.2):
    """Noise-free parameters with uneven steps, a missing code at the MSB carry and an offset
    that moves with the common mode, so that every code depends on the whole search."""
    lsb = vref / CODES
    steps = 1.0 + 0.3 * np.random.default_rng(LEVEL_SEED).standard_normal(CODES - 1)
    steps[511] += 1.6
    levels = np.concatenate([[0.0], np.cumsum(steps)]) * lsb
    return quiet_params(vref, levels.tolist(), [(0.0, 1.2 * lsb), (0.15, -0.4 * lsb), (0.29, -2.1 * lsb)])


def figure(output, name):
    """The one value printed as 'name = N', or ModelError."""
    values = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    if len(values) != 1:
        raise ModelError(f"expected one line '{name} = N' in the simulation output, found {len(values)}")
    return int(values[0])


def run_bench(folder):
    """Failures and checked codes of the logic bench over its seeds."""
    params_path = folder / "logic_params.txt"
    write_params(params_path, bench_params())
    image = compile_model(folder, BENCH_SOURCES, "logic_bench")
    failures = checked = 0
    for seed in BENCH_SEEDS:
        result = _run(["vvp", "-n", str(image), f"+params={params_path.resolve()}", f"+seed={seed}"],
                      folder, f"the logic bench with seed {seed}")
        output = result.stdout
        (folder / f"logic_bench_seed_{seed}.log").write_text(output + result.stderr)
        for line in output.splitlines():
            if line.startswith(("FAIL", "cases")):
                print(f"seed {seed}: {line}")
        failures += figure(output, "failures")
        checked += figure(output, "codes_checked")
    return failures, checked


def run_reset(folder):
    """Output bits of sar_logic that are unknown after reset."""
    image = compile_model(folder, RESET_SOURCES, "logic_reset")
    result = _run(["vvp", "-n", str(image), f"+seed={RESET_SEED}"], folder, "the reset test")
    (folder / "logic_reset.log").write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if line.startswith("unknown"):
            print(line)
    return figure(result.stdout, "reset_unknowns")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        failures, checked = run_bench(folder)
        unknowns = run_reset(folder)
    except ModelError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"codes_checked = {checked}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
