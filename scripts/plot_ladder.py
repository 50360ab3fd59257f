"""Plot DNL and INL of a ladder_dnl run folder, before and after trim.

Usage: python3 -m scripts.plot_ladder RUN_FOLDER OUTPUT.png (from the project root)
RUN_FOLDER is one sample's folder of the ladder_dnl bench, which holds corner.log.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from filadder import ladder_dnl, linearity
from filadder.spice_output import read_figures


def curves(log, prefix):
    names = [f"{prefix}_zero"] + [f"{prefix}_bit{bit}" for bit in range(ladder_dnl.BITS)]
    figures = read_figures(log, names, ladder_dnl.END)
    offset, weights = ladder_dnl.weights_from(figures, prefix)
    dnl, inl, _ = linearity.dnl_inl(linearity.levels_from_weights(weights))
    return dnl, inl


def main(folder, output):
    log = (Path(folder) / "corner.log").read_text()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for prefix, label in (("mid", "trim at mid range"), ("trimmed", "trimmed")):
        dnl, inl = curves(log, prefix)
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
