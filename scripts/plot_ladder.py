"""Plot DNL and INL of a ladder_dnl run folder, before and after trim.

Usage: python3 -m scripts.plot_ladder RUN_FOLDER OUTPUT.png (from the project root)
RUN_FOLDER is one sample's folder of the ladder_dnl bench, which holds the code sweeps
corner_untrimmed.data and corner_trimmed.data.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from filadder import ladder_dnl, linearity


def main(folder, output):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for sweep, label in (("corner_untrimmed", "trim at mid range"), ("corner_trimmed", "trimmed")):
        levels = ladder_dnl.read_sweep(Path(folder) / f"{sweep}.data")
        dnl, inl, _ = linearity.dnl_inl(levels)
        top.plot(np.arange(len(dnl)), dnl, lw=0.7, label=label)
        bottom.plot(np.arange(len(inl)), inl, lw=0.7, label=label)
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.legend(fontsize=8)
    top.set_title(f"ladder DNL and INL, {Path(folder).name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
