import numpy as np
import pytest

from filadder import logic_bench
from filadder.model_sim import ModelError, check_params


def test_figure_reads_its_line():
    output = "cases: 3 changes\ncodes_checked = 120\nfailures = 4\n"
    assert logic_bench.figure(output, "failures") == 4
    assert logic_bench.figure(output, "codes_checked") == 120


@pytest.mark.parametrize("output", [
    "",
    "failures = \n",
    "failures = four\n",
    "failures = 1\nfailures = 0\n",
    "FAIL 10.0 ns: done in a frame withheld\n",
])
def test_figure_rejects_missing_or_garbled_output(output):
    with pytest.raises(ModelError, match="failures = N"):
        logic_bench.figure(output, "failures")


def test_bench_levels_are_noise_free_and_uneven():
    params = check_params(logic_bench.bench_params())
    assert all(params[key] == 0.0 for key in params if key.startswith(("noise", "tau")))
    steps = np.diff(params["level"]) / (1.2 / 1024)
    assert steps[511] > 2.0
    assert steps.std() > 0.2


def test_bench_passes_on_the_logic(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main() == 0
    output = capsys.readouterr().out
    assert "failures = 0" in output
    assert "reset_unknowns = 0" in output
    assert logic_bench.figure(output, "codes_checked") >= 400


def test_a_broken_simulation_exits_non_zero(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module logic_bench; initial $fatal(1, \"broken\"); endmodule\n")
    monkeypatch.setattr(logic_bench, "BENCH_SOURCES", [broken])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic_bench.main() == 1
    assert "logic bench with seed 1 failed" in capsys.readouterr().err


def test_a_bench_that_prints_no_figure_exits_non_zero(tmp_path, monkeypatch, capsys):
    silent = tmp_path / "silent.sv"
    silent.write_text("module logic_bench; initial $display(\"cases: none\"); endmodule\n")
    monkeypatch.setattr(logic_bench, "BENCH_SOURCES", [silent])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic_bench.main() == 1
    assert "expected one line 'failures = N'" in capsys.readouterr().err
