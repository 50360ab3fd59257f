import subprocess
from pathlib import Path

import numpy as np
import pytest

from filadder import ladder_dnl
from filadder.spice_output import SpiceOutputError

FIXTURES = Path(__file__).parent / "fixtures"


def header(corner):
    return (FIXTURES / f"signoff_header_{corner}_sample_1.spice").read_text()


def body(text):
    return text.split("\n", 1)[1]


@pytest.mark.parametrize("corner", ["slow", "fast", "tt"])
def test_typical_header_matches_signoffs_typical(corner):
    assert body(ladder_dnl.typical_header(header(corner))) == body(header("tt"))


def test_typical_header_keeps_the_mismatch_draw():
    text = ladder_dnl.typical_header(header("slow"))
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=1" in text


def test_header_missing_a_corner_line_fails():
    broken = header("slow").replace(".temp -40\n", "")
    with pytest.raises(ValueError, match="temp"):
        ladder_dnl.typical_header(broken)


def test_settings_steer_main_bits():
    levels = ladder_dnl.settings_of(0b1000000001, {})
    assert (levels["gp0"], levels["gn0"]) == (1, 0)
    assert (levels["gp9"], levels["gn9"]) == (1, 0)
    assert (levels["gp5"], levels["gn5"]) == (0, 1)


def test_trim_branch_follows_its_bit_or_the_complement():
    following = ladder_dnl.settings_of(1 << 9, {9: 0b000001})
    assert (following["tp9_0"], following["tn9_0"]) == (1, 0)
    assert (following["tp9_1"], following["tn9_1"]) == (0, 1)
    idle = ladder_dnl.settings_of(0, {9: 0b000001})
    assert (idle["tp9_0"], idle["tn9_0"]) == (0, 1)
    assert (idle["tp9_1"], idle["tn9_1"]) == (1, 0)


def test_every_ladder_gate_has_a_level():
    levels = ladder_dnl.settings_of(0, {})
    assert sorted(levels) == sorted(ladder_dnl.gate_names())
    assert len(levels) == 2 * (10 + 8 + 7 + 5 + 4)


def unit_current(tmp_path, header_text, label):
    header_path = tmp_path / f"{label}.spice"
    header_path.write_text(header_text)
    deck = tmp_path / f"{label}.sp"
    deck.write_text(f"""one unit
.include {header_path}
Vd d 0 0.75
Vg g 0 1.29
Vs s 0 0.35
XM d g s 0 sky130_fd_pr__nfet_01v8 w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
.control
set num_threads=1
op
let unit = -i(Vd)
print unit
echo done
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, check=True)
    from filadder.spice_output import read_figures
    return read_figures(result.stdout, ["unit"], "done")["unit"]


def test_typical_deck_gives_the_figure_of_signoffs_typical_header(tmp_path):
    from_slow = unit_current(tmp_path, ladder_dnl.typical_header(header("slow")), "from_slow")
    typical = unit_current(tmp_path, header("tt"), "typical")
    slow = unit_current(tmp_path, header("slow"), "slow")
    assert from_slow == pytest.approx(typical, rel=1e-9)
    assert abs(slow / typical - 1) > 0.05


def sweep_file(path, levels, header="v-sweep           level"):
    rows = [header] + [f" {code:.10e} {level:.10e}" for code, level in enumerate(levels)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_sweep_is_read_in_code_order(tmp_path):
    levels = 1.5e-7 * np.arange(1024) - 7.7e-5
    levels[700] += 3e-9
    read_levels = ladder_dnl.read_sweep(sweep_file(tmp_path / "a.data", levels))
    assert read_levels == pytest.approx(levels, rel=1e-9)


def test_truncated_sweep_fails(tmp_path):
    path = sweep_file(tmp_path / "a.data", np.arange(1024.0))
    path.write_text("\n".join(path.read_text().splitlines()[:700]))
    with pytest.raises(SpiceOutputError, match="699 codes"):
        ladder_dnl.read_sweep(path)


def test_garbled_sweep_fails(tmp_path):
    path = sweep_file(tmp_path / "a.data", np.arange(1024.0))
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(SpiceOutputError, match="garbled"):
        ladder_dnl.read_sweep(path)


def test_sweep_without_its_header_or_file_fails(tmp_path):
    with pytest.raises(SpiceOutputError, match="header"):
        ladder_dnl.read_sweep(sweep_file(tmp_path / "a.data", np.arange(1024.0), header="x y"))
    with pytest.raises(SpiceOutputError, match="not written"):
        ladder_dnl.read_sweep(tmp_path / "missing.data")


def test_levels_with_known_dnl_and_inl():
    steps = np.full(1023, 1.0)
    steps[511] = 1.4
    steps[100] = 0.8
    levels = np.concatenate([[0.0], np.cumsum(steps)]) * 1.17e-3
    figures = ladder_dnl.figures_of(levels)
    lsb = (1023 + 0.2) / 1023
    assert figures["lsb"] == pytest.approx(lsb * 1.17e-3)
    assert figures["dnl_max"] == pytest.approx(1.4 / lsb - 1)
    inl = np.concatenate([[0.0], np.cumsum(steps)]) / lsb - np.arange(1024)
    assert figures["inl_max"] == pytest.approx(np.abs(inl).max())
    assert figures["inl_rms"] == pytest.approx(np.sqrt(np.mean(inl ** 2)))


def test_carry_weight_is_the_measured_carry_step():
    figures = {"base_zero": 0.0}
    weights = 2.0 ** np.arange(10)
    for bit in range(10):
        figures[f"base_bit{bit}"] = weights[bit]
    # the levels below each carry sit 0.3 LSB under the sum of the lower weights
    for bit in ladder_dnl.TRIM_BITS:
        figures[f"base_below{bit}"] = weights[:bit].sum() - 0.3
    result = ladder_dnl.carry_weights(figures, "base")
    assert result[:6] == pytest.approx(weights[:6])
    for bit in ladder_dnl.TRIM_BITS:
        step = result[bit] - result[:bit].sum()
        assert step == pytest.approx(weights[bit] - weights[:bit].sum() + 0.3)
