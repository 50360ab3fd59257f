"""Plot the spectrum of the model's sine record from one draw of a model bench run.

Usage: python3 -m scripts.plot_spectrum DRAW_FOLDER OUTPUT.png (from the project root)
DRAW_FOLDER is one draw's folder of the model bench, which holds model/sine/model_codes.txt.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from filadder import spectrum
from filadder.model_bench import SINE_CYCLES, SINE_SAMPLES
from filadder.model_sim import ModelError, read_codes


def main(folder, output):
    codes = [code for _, code in sorted(read_codes(Path(folder) / "model" / "sine" / "model_codes.txt").items())]
    figures = spectrum.analyse(codes, bits=10, cycles=SINE_CYCLES, samples=SINE_SAMPLES)
    values = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    power[0] = power[1:].min()
    frequency = np.arange(len(power)) / len(values)
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.plot(frequency, 10 * np.log10(power / power.max()), lw=0.5)
    axis.set_xlabel("frequency / sample rate")
    axis.set_ylabel("dB relative to the tone")
    axis.set_ylim(-130, 5)
    axis.set_title(f"model, {Path(folder).parent.name}, {Path(folder).name}: "
                   f"SNDR {figures['sndr_db']:.2f} dB, SFDR {figures['sfdr_db']:.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, ValueError, ModelError, spectrum.SpectrumError) as error:
        sys.exit(f"plot_spectrum: {error}")
