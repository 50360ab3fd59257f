"""Plot the summing-node difference of a dac_settle run around its two full-scale steps.

Usage: python3 -m scripts.plot_settling RUN_FOLDER OUTPUT.png (from the project root)
RUN_FOLDER is the folder of one dac_settle run, which holds settle.txt (time, xp - xn).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CLOCK = 6e6
STEP_UP = 6.5 / CLOCK
STEP_DOWN = STEP_UP + 4 / CLOCK
WINDOW = 250e-9


def read_wave(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable waveform ({error})") from None
    if data.shape[1] != 2 or len(data) < 100:
        raise ValueError(f"{path}: expected two columns and at least 100 points, got {data.shape}")
    return data[:, 0], data[:, 1]


def main(folder, output):
    time, diff = read_wave(Path(folder) / "settle.txt")
    end = time[-1]
    low = diff[(time > end - 60e-9)].mean()
    high = diff[(time > STEP_DOWN - 60e-9) & (time < STEP_DOWN)].mean()
    half_lsb = 0.5 * abs(high - low) / 1023

    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.2), sharey=True)
    for axis, start, final, label in ((axes[0], STEP_UP, high, "code 0 to 1023"),
                                      (axes[1], STEP_DOWN, low, "code 1023 to 0")):
        window = (time >= start) & (time <= start + WINDOW)
        axis.plot((time[window] - start) * 1e9, (diff[window] - final) / (2 * half_lsb), lw=0.8)
        axis.axhline(0.5, color="grey", lw=0.5, ls="--")
        axis.axhline(-0.5, color="grey", lw=0.5, ls="--")
        axis.set_ylim(-4, 4)
        axis.set_xlabel("time after the step (ns)")
        axis.set_title(label, fontsize=9)
    axes[0].set_ylabel("xp - xn from its final value (LSB)")
    figure.suptitle(f"DAC settling into the summing nodes, {Path(folder).name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, ValueError) as error:
        sys.exit(f"plot_settling: {error}")
