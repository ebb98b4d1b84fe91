import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from characterise import cells, groups, search, spice
from simulation import SimulationError, read_values
from test_benches import HOLDS, LOAD, NS, ROOT, SLEW, TOLERANCE_NS, disagreements, printed_figures, run_on_ideal, simulated_bench

BENCH = "window_hold_csp3l_b4_x1"
BITS = range(cells.BITS)
# every bit's window 300 ps for D rising and 200 ps for D falling, a keeper of 10 kohm and no other path to Q
WINDOW = {"open_delay": "1p", "rise_close": "300p", "fall_close": "200p", "data_delay": "1p", "keep": "100u", "creep": "1t",
          **{f"lag{bit}": "0" for bit in BITS}, **{f"leak{bit}": "1t" for bit in BITS}}


# figures of a signoff sim run

@pytest.mark.parametrize("line, error", [
    ("hold_rise=0.77051, hold=0.77051", "no hold_fall"),
    ("hold_rise=0.77051, hold_fall=0.57188, hold=nan", "hold has no number"),
    ("ngspice: Error: D changing at the late end of the bracket still changed a Q, so the hold is not found", "no hold_rise"),
])
def test_bank_figures_that_fail(line, error):
    with pytest.raises(AssertionError, match=error):
        printed_figures(f"{BENCH} tt: {line}\n", BENCH, "tt", HOLDS)


# the deck around an ideal bank

def window_hold(folder, **changes):
    return run_on_ideal(folder, "window_hold_bank", "CSP3L_B4_X1_ideal_window.spice", WINDOW | changes)


def undecided(folder, **changes):
    """The error that the deck stops with, after checking that it printed no hold."""
    with pytest.raises(SimulationError) as error:
        window_hold(folder, **changes)
    assert not re.search(r"^\s*hold\w*\s*=", (folder / "run" / "run.log").read_text(), re.M)
    return str(error.value)


# one late bit a case, with the later edge swapped between cases
@pytest.mark.parametrize("late_bit, rise, fall", [(0, 0.3, 0.2), (1, 0.2, 0.3), (2, 0.3, 0.2), (3, 0.2, 0.3)])
def test_hold_is_the_latest_bit_and_edge(tmp_path, late_bit, rise, fall):
    text = window_hold(tmp_path, rise_close=f"{rise}n", fall_close=f"{fall}n", **{f"lag{late_bit}": "150p"})
    values = read_values(text, HOLDS)
    assert values["hold_rise"] == pytest.approx(rise + 0.15, abs=0.005)
    assert values["hold_fall"] == pytest.approx(fall + 0.15, abs=0.005)
    assert values["hold"] == max(values["hold_rise"], values["hold_fall"])


def test_hold_just_inside_the_late_end(tmp_path):
    assert read_values(window_hold(tmp_path, lag2="2.98n"), ["hold"])["hold"] == pytest.approx(3.28, abs=0.005)


def test_hold_just_past_the_late_end_stops(tmp_path):
    assert "still changed a Q" in undecided(tmp_path, lag2="3.02n")


def test_hold_just_inside_the_early_end(tmp_path):
    text = window_hold(tmp_path, rise_close="100p", fall_close="100p", data_delay="380p")
    assert read_values(text, ["hold"])["hold"] == pytest.approx(-0.28, abs=0.005)


def test_hold_just_past_the_early_end_stops(tmp_path):
    assert "left every Q of a bank unchanged" in undecided(tmp_path, rise_close="100p", fall_close="100p", data_delay="420p")


def test_bit_that_loses_a_stored_one_stops(tmp_path):
    assert "did not hold the value of the first clock edge" in undecided(tmp_path, leak1="10k")


# window hold against the characteriser

def characteriser_holds(folder, netlist, centres):
    """Hold of a cycle without a write for each D edge in ns, the latest of the bits' own searches, run by the
    characteriser's own packing of the bits into trials."""
    corner = spice.corners()["tt"]
    with ThreadPoolExecutor(2) as pool:
        work = groups.Cell(cells.CELLS["CSP3L_B4_X1"], corner, folder, pool, netlist=netlist)
        searches = []
        for edge, centre in centres.items():
            for bit in BITS:
                found = search.Search(f"CSP3L_B4_X1 bit {bit} tt hold {edge} in {folder}", centre * NS)
                found.bit, found.key, found.race, found.limit = bit, (SLEW, SLEW, "hold", edge), "quiet", None
                searches.append(found)
        search.run(searches, lambda asked: work.bit_trials(asked, 2))
    return {edge: max(found.result for found in searches if found.key[3] == edge) / NS for edge in centres}


# the bench read 5.0 ps above the characteriser for D rising and 4.0 ps for D falling at tt, so the tolerance of
# CP3L_X1 holds here too, and a swapped edge or a doubled hold of the bank is still far outside it.
def test_bank_window_hold_against_the_characteriser(tmp_path):
    netlist = ROOT / "build" / "extracted" / "CSP3L_B4_X1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing, run make characterise first")
    assert groups.LIGHT == pytest.approx(LOAD)
    figures = simulated_bench(tmp_path / "signoff", BENCH, "tt", HOLDS)
    bench = {"rise": figures["hold_rise"], "fall": figures["hold_fall"]}
    # centred on the bench's figures to spare bracket moves
    characteriser = characteriser_holds(tmp_path / "characterise", netlist, bench)
    wrong = disagreements(bench, characteriser)
    assert not wrong, f"bench and characteriser holds in ns differ at {wrong}"


def test_swapped_edges_and_doubled_holds_of_the_bank_differ():
    measured = {"rise": 0.771, "fall": 0.572}
    assert set(disagreements({"rise": measured["fall"], "fall": measured["rise"]}, measured)) == {"rise", "fall"}
    assert set(disagreements({edge: 2 * hold for edge, hold in measured.items()}, measured)) == {"rise", "fall"}
