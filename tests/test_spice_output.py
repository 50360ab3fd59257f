from pathlib import Path

import pytest

from filadder.spice_output import SpiceOutputError, read_figures

CASES = Path(__file__).parent / "cases"


def test_reads_print_and_measure_lines():
    figures = read_figures((CASES / "ngspice_ok.log").read_text(), ["ibusp", "tsettle"], "ladder_dc_done")
    assert figures["ibusp"] == pytest.approx(4.123456e-05)
    assert figures["tsettle"] == pytest.approx(3.2e-08)


def test_truncated_output_fails():
    with pytest.raises(SpiceOutputError, match="cut short"):
        read_figures((CASES / "ngspice_truncated.log").read_text(), ["ibusp"], "ladder_dc_done")


def test_garbled_value_fails():
    with pytest.raises(SpiceOutputError, match="not a number"):
        read_figures((CASES / "ngspice_garbled.log").read_text(), ["ibusp", "tsettle"], "ladder_dc_done")


def test_missing_figure_fails():
    with pytest.raises(SpiceOutputError, match="not in the output"):
        read_figures((CASES / "ngspice_ok.log").read_text(), ["ibusn"], "ladder_dc_done")


def test_reported_error_fails():
    with pytest.raises(SpiceOutputError, match="error"):
        read_figures((CASES / "ngspice_error.log").read_text(), ["ibusp"])


def test_nan_fails():
    with pytest.raises(SpiceOutputError):
        read_figures("ibusp = nan\nladder_dc_done\n", ["ibusp"], "ladder_dc_done")
