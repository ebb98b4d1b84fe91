import re
import shutil
from pathlib import Path

import pytest

from simulation import SimulationError, run_ngspice

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LATE = re.compile(r"^Error: (\S+) fell later than half the CLK high time in (\d+) of (\d+) cycles "
                  r"of data pattern (\d+), first in cycle (\d+),")


def run_folder(tmp_path):
    """A run folder holding the benches' scripts, which the decks source by their project path."""
    folder = tmp_path / "run"
    (folder / "benches").mkdir(parents=True)
    for name in ("chain_settling.sp", "data_arrival_search.sp"):
        shutil.copy(ROOT / "benches" / name, folder / "benches")
    return folder


def ideal_chain(tmp_path, replace=(), **parameters):
    text = (CASES / "ideal_chain.sp").read_text()
    for name, value in parameters.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, f"ideal_chain.sp has no parameter {name}"
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)
    deck = tmp_path / "ideal_chain.sp"
    deck.write_text(text)
    return run_ngspice(deck, run_folder(tmp_path), timeout=60)


# CLK is high for 1 ns, so the window may last 0.5 ns
def test_window_of_half_the_high_time_passes(tmp_path):
    ideal_chain(tmp_path, chain_delay="0.49n")


def test_window_past_half_the_high_time_fails(tmp_path):
    with pytest.raises(SimulationError, match="chain fell later than half the CLK high time in 4 of 4 cycles of data pattern 0"):
        ideal_chain(tmp_path, chain_delay="0.51n")


def test_chain_within_10_percent_of_vss_passes(tmp_path):
    ideal_chain(tmp_path, chain_level="0.09")


def test_chain_past_10_percent_of_vss_fails(tmp_path):
    with pytest.raises(SimulationError, match="chain was not within 10 % of VSS when CLK fell in 4 of 4 cycles of data pattern 0"):
        ideal_chain(tmp_path, chain_level="0.11")


def test_chain_that_never_falls_fails(tmp_path):
    with pytest.raises(SimulationError, match="chain did not fall while CLK was high in 4 of 4 cycles"):
        ideal_chain(tmp_path, chain_level="1")


def test_last_fall_closes_the_window(tmp_path):
    # the dip crosses 50 % 0.1 ns after CLK rises, which alone would pass
    with pytest.raises(SimulationError, match="chain fell later than half the CLK high time in 4 of 4 cycles"):
        ideal_chain(tmp_path, chain_delay="0.6n", dip_depth="1")


def test_window_without_clock_edges_fails(tmp_path):
    with pytest.raises(SimulationError, match="clock did not rise and fall once in 4 of 4 cycles"):
        ideal_chain(tmp_path, clock_start="20n")


def test_missing_chain_node_fails(tmp_path):
    with pytest.raises(SimulationError):
        ideal_chain(tmp_path, replace=[("setcs chain_node = chain", "setcs chain_node = chain_missing")])


def test_versus_bench_names_each_late_pattern(tmp_path):
    # the stand-in's window is 0.65 ns while D is 1 and 0.35 ns while D is 0; with 2 cycles pattern 2 has D at 1
    # in its second cycle only, and pattern 0 holds D at 0 and must pass
    title, body = (ROOT / "benches" / "versus_dfrbp.sp").read_text().split("\n", 1)
    body, count = re.subn(r"\bcycles=\d+", "cycles=2", body, count=1)
    assert count == 1, "versus_dfrbp.sp has no cycles parameter"
    header = [".lib cornerMOSlv.lib mos_tt", ".option seed=1", ".temp 25", ".param vdd=1.2",
              f".include {KIT_CELLS}", f".include {CASES / 'CP3L_X1_late_chain.spice'}"]
    deck = tmp_path / "versus_dfrbp.sp"
    deck.write_text("\n".join([title, *header, body]))
    folder = run_folder(tmp_path)
    with pytest.raises(SimulationError, match="ngspice reported: Error: xcp3l.clk_delay_n fell later"):
        run_ngspice(deck, folder, timeout=900)
    errors = [line.strip() for line in (folder / "run.log").read_text().splitlines() if line.startswith("Error")]
    late = [LATE.match(line) for line in errors]
    assert all(late), errors
    assert [match.groups() for match in late] == [("xcp3l.clk_delay_n", "2", "2", "1", "0"),
                                                   ("xcp3l.clk_delay_n", "1", "2", "2", "1"),
                                                   ("xcp3l.clk_delay_n", "2", "2", "3", "0")]
