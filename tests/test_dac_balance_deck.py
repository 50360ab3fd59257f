import shutil
import subprocess

import pytest

from scripts import dac_balance_deck as generator

ROOT = generator.ROOT

EDGE_BENCH = """`timescale 1ns/1ps
module edges;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic speed = 1'b{speed};
    logic cmp = 1'b0;
    logic [9:0] d, code;
    logic sample, strobe_en, slow, balance_en, done;
    real levels [{count}] = '{{{levels}}};
    int holds = 0;
    int h = 0;

    sar_logic dut (.*);

    initial #({reset}) rst_n = 1'b1;

    initial begin
        #({half});
        repeat ({edges}) begin
            clk = !clk;
            #1 $display("%0d %b %b %b %b %0d", h, sample, strobe_en, balance_en, slow, d);
            h++;
            #({half} - 1);
        end
        $finish;
    end

    always @(negedge sample)
        if (rst_n) holds++;

    // an ideal comparator on the input held last
    always @(negedge clk)
        if (strobe_en) cmp <= levels[holds - 1] >= d;
endmodule
"""


def logic_edges(mode, tmp_path):
    """{line: [(half-cycle index, level)]} of sar_logic itself, run with the deck's clock and reset."""
    half = 1e9 / mode.clock / 2
    source = tmp_path / f"edges_{mode.name}.sv"
    source.write_text(EDGE_BENCH.format(
        speed=int(mode.name == "fast"), count=len(mode.frames),
        levels=", ".join(f"{frame.level}" for frame in mode.frames),
        reset=generator.RESET_TIME * 1e9, half=f"{half:.6f}", edges=generator.stop_edge(mode) + 2))
    image = tmp_path / f"edges_{mode.name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "sar_logic.sv"), str(source)],
                   check=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout

    lines = {"sample": [], "strobe_en": [], "balance_en": [], "slow": []}
    lines.update({f"d{bit}": [] for bit in range(10)})
    before = {"sample": 0, "strobe_en": 0, "balance_en": 0, "slow": 0, "d": 0}
    for row in output.splitlines():
        fields = row.split()
        if len(fields) != 6 or not fields[0].isdigit():
            continue
        edge = int(fields[0])
        now = dict(zip(["sample", "strobe_en", "balance_en", "slow"], (int(value) for value in fields[1:5])))
        now["d"] = int(fields[5])
        for name in ("sample", "strobe_en", "balance_en", "slow"):
            if now[name] != before[name]:
                lines[name].append((edge, now[name]))
        for bit in range(10):
            if (now["d"] >> bit) & 1 != (before["d"] >> bit) & 1:
                lines[f"d{bit}"].append((edge, (now["d"] >> bit) & 1))
        before = now
    return lines


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
@pytest.mark.parametrize("mode", generator.MODES, ids=lambda mode: mode.name)
def test_deck_follows_the_logic(mode, tmp_path):
    expected = logic_edges(mode, tmp_path)
    written = generator.waveforms(mode)
    last = generator.stop_edge(mode) - 1
    for name in ("sample", "strobe_en", "balance_en", "slow"):
        assert [change for change in written[name] if change[0] <= last] == \
               [change for change in expected[name] if change[0] <= last], name

    # the d lines follow the logic's own search up to the first frame that is not a search
    searches = sum(frame.kind == "search" for frame in mode.frames)
    end = generator.cycle_edge(mode, searches - 1, generator.FIRST_TRACK) + 2 * mode.cycles
    for bit in range(10):
        name = f"d{bit}"
        assert [change for change in written[name] if change[0] <= end] == \
               [change for change in expected[name] if change[0] <= end], name


def test_search_paths():
    assert generator.search(64.3) == [512, 256, 128, 64, 96, 80, 72, 68, 66, 65]
    assert generator.search(508.7) == [512, 256, 384, 448, 480, 496, 504, 508, 510, 509]
    assert generator.search(1023.5)[-1] == 1023


def test_deck_is_current():
    assert generator.DECK.read_text() == generator.deck()
