import subprocess
from pathlib import Path

import pytest

from filadder import ladder_dnl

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
    assert len(levels) == 2 * (10 + 7 + 6 + 5 + 4)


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
