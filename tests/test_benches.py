import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from characterise import cells, groups, search, spice
from simulation import SimulationError, read_values, run_ngspice

ROOT = spice.ROOT
CASES = Path(__file__).parent / "cases"
CONFIG = "signoff/ppl_sg13g2.toml"
NS = 1e-9
SLEW, LOAD = 96.6e-12, 1e-15
HOLDS = ["hold_rise", "hold_fall", "hold"]
KEEPER = ["q_error_pull", "q_error_glitch", "q_error_stopped", "q_error"]
# The bench leaves CLK low 0.9 ns longer than the characteriser before the timed edge, which lengthened the extracted
# hold at tt by 3.5 ps, and each search ends within 2 ps. A swapped edge or a hold twice as long is further off.
TOLERANCE_NS = 0.010


# figures of a signoff sim run

def printed_figures(text, bench, corner, names):
    """The named figures from the line 'BENCH CORNER: name=value, ...' of signoff sim. A missing, repeated or unreadable one raises."""
    lines = [line for line in text.splitlines() if line.startswith(f"{bench} {corner}: ")]
    if len(lines) != 1:
        raise AssertionError(f"signoff sim printed no single line of {bench} at {corner}")
    found = {}
    for word in lines[0].split(": ", 1)[1].split(", "):
        name, _, value = word.partition("=")
        if name not in names:
            continue
        if name in found:
            raise AssertionError(f"{name} is printed twice in {lines[0]!r}")
        if not re.fullmatch(spice.NUMBER, value):
            raise AssertionError(f"{name} has no number in {lines[0]!r}")
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise AssertionError(f"no {', '.join(missing)} in {lines[0]!r}")
    return found


def simulated_bench(folder, bench, corner, names):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)
    return printed_figures(done.stdout + done.stderr, bench, corner, names)


def test_figures_are_read():
    text = "window_hold_cp3l_x1 tt: hold_rise=0.52617, hold_fall=0.41543, hold=0.52617\nrow window_hold_cp3l_x1_tt, missed\n"
    assert printed_figures(text, "window_hold_cp3l_x1", "tt", HOLDS) == {"hold_rise": 0.52617, "hold_fall": 0.41543,
                                                                          "hold": 0.52617}


def test_missing_figure_fails():
    with pytest.raises(AssertionError, match="no hold_fall"):
        printed_figures("window_hold_cp3l_x1 tt: hold_rise=0.52617, hold=0.52617\n", "window_hold_cp3l_x1", "tt", HOLDS)


def test_garbled_figure_fails():
    with pytest.raises(AssertionError, match="hold_rise has no number"):
        printed_figures("window_hold_cp3l_x1 tt: hold_rise=none, hold_fall=0.41543, hold=0.41543\n", "window_hold_cp3l_x1",
                        "tt", HOLDS)


def test_repeated_figure_fails():
    with pytest.raises(AssertionError, match="printed twice"):
        printed_figures("window_hold_cp3l_x1 tt: hold=0.5, hold_rise=0.5, hold_fall=0.4, hold=0.4\n", "window_hold_cp3l_x1",
                        "tt", HOLDS)


def test_failed_run_fails():
    text = ("window_hold_cp3l_x1 tt: ngspice: Error: D changing at the late end of the bracket still changed a Q, so the "
            "hold is not found; see build/run.log\n")
    with pytest.raises(AssertionError, match="no hold_rise, hold_fall, hold"):
        printed_figures(text, "window_hold_cp3l_x1", "tt", HOLDS)


def test_line_of_another_corner_fails():
    with pytest.raises(AssertionError, match="no single line"):
        printed_figures("window_hold_cp3l_x1 ss: hold_rise=0.9, hold_fall=0.8, hold=0.9\n", "window_hold_cp3l_x1", "tt", HOLDS)


# window hold against the characteriser

def characteriser_holds(folder, netlist, centres):
    """Hold of a cycle without a write for each D edge in ns, by the characteriser's trial, judgement and bisection."""
    corner = spice.corners()["tt"]
    with ThreadPoolExecutor(2) as pool:
        work = groups.Cell(cells.CELLS["CP3L_X1"], corner, folder, pool, netlist=netlist)
        searches = []
        for edge, centre in centres.items():
            found = search.Search(f"CP3L_X1 tt hold {edge} in {folder}", centre * NS)
            found.edge = edge
            searches.append(found)

        def simulate(asked):
            trials = [work.constraint_trial(SLEW, SLEW, "hold", found.edge, [value], race="quiet") for found, value in asked]
            return [work.passes(trial, value) for trial, value in zip(trials, work.run_split("hold", trials, 2))]

        search.run(searches, simulate)
    return {found.edge: found.result / NS for found in searches}


def disagreements(bench, characteriser):
    return {edge: (bench[edge], characteriser[edge]) for edge in characteriser
            if abs(bench[edge] - characteriser[edge]) > TOLERANCE_NS}


def test_window_hold_against_the_characteriser(tmp_path):
    netlist = ROOT / "build" / "extracted" / "CP3L_X1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing, run make characterise first")
    assert groups.LIGHT == pytest.approx(LOAD)
    figures = simulated_bench(tmp_path / "signoff", "window_hold_cp3l_x1", "tt", HOLDS)
    bench = {"rise": figures["hold_rise"], "fall": figures["hold_fall"]}
    # centred on the bench's figures to spare bracket moves; the ends must still disagree, so the result is the characteriser's
    characteriser = characteriser_holds(tmp_path / "characterise", netlist, bench)
    wrong = disagreements(bench, characteriser)
    assert not wrong, f"bench and characteriser holds in ns differ at {wrong}"


def test_close_at_the_tolerance():
    assert not disagreements({"rise": 0.3 + TOLERANCE_NS - 0.0005}, {"rise": 0.3})
    assert disagreements({"rise": 0.3 + TOLERANCE_NS + 0.0005}, {"rise": 0.3})
    assert disagreements({"rise": 0.3 - TOLERANCE_NS - 0.0005}, {"rise": 0.3})


def test_swapped_edges_and_doubled_holds_differ():
    measured = {"rise": 0.062, "fall": 0.038}
    assert disagreements(dict(measured), measured) == {}
    assert set(disagreements({"rise": measured["fall"], "fall": measured["rise"]}, measured)) == {"rise", "fall"}
    assert set(disagreements({edge: 2 * hold for edge, hold in measured.items()}, measured)) == {"rise", "fall"}


# the decks around ideal registers

# a window of 300 ps for D rising and 200 ps for D falling, a keeper of 10 kohm and no other path to Q
WINDOW = {"open_delay": "1p", "rise_close": "300p", "fall_close": "200p", "data_delay": "1p", "keep": "100u", "creep": "1t",
          "leak": "1t"}
# a window of about 200 ps that a D glitch does not pass, a keeper of 10 kohm and no path from D to Q
KEEPING = {"close_time": "300p", "filter_time": "300p", "keep": "100u", "creep": "1t"}


def run_on_ideal(folder, bench, register, parameters):
    """A bench deck around an ideal register of tests/cases, run by ngspice with the corner's supply as signoff sets it."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    settings = " ".join(f"{name}={value}" for name, value in parameters.items())
    deck = folder / f"{bench}.sp"
    deck.write_text("\n".join([lines[0], f".param vdd=1.2 {settings}", f".include {CASES / register}", *body, ".end", ""]))
    (folder / "run").mkdir()
    return run_ngspice(deck, folder / "run")


def window_hold(folder, **changes):
    return run_on_ideal(folder, "window_hold", "CP3L_X1_ideal_window.spice", WINDOW | changes)


def keeper_hold(folder, **changes):
    return read_values(run_on_ideal(folder, "keeper_hold", "CP3L_X1_ideal_keeper.spice", KEEPING | changes), KEEPER)


def undecided(folder, **changes):
    """The error that the window hold deck stops with, after checking that it printed no hold."""
    with pytest.raises(SimulationError) as error:
        window_hold(folder, **changes)
    log = (folder / "run" / "run.log").read_text()
    assert not re.search(r"^\s*hold\w*\s*=", log, re.M)
    return str(error.value)


@pytest.mark.parametrize("rise, fall", [(0.3, 0.2), (0.2, 0.3)])
def test_hold_is_the_later_edge_in_either_order(tmp_path, rise, fall):
    values = read_values(window_hold(tmp_path, rise_close=f"{rise}n", fall_close=f"{fall}n"), HOLDS)
    assert values["hold_rise"] == pytest.approx(rise, abs=0.005)
    assert values["hold_fall"] == pytest.approx(fall, abs=0.005)
    assert values["hold"] == max(values["hold_rise"], values["hold_fall"])


def test_hold_before_the_clock_edge_is_negative(tmp_path):
    text = window_hold(tmp_path, rise_close="100p", fall_close="100p", data_delay="250p")
    assert read_values(text, ["hold"])["hold"] == pytest.approx(-0.15, abs=0.005)


def test_hold_just_inside_the_late_end(tmp_path):
    assert read_values(window_hold(tmp_path, rise_close="1.48n"), ["hold"])["hold"] == pytest.approx(1.48, abs=0.005)


def test_hold_just_past_the_late_end_stops(tmp_path):
    assert "still changed a Q" in undecided(tmp_path, rise_close="1.52n")


def test_hold_just_inside_the_early_end(tmp_path):
    text = window_hold(tmp_path, rise_close="100p", fall_close="100p", data_delay="380p")
    assert read_values(text, ["hold"])["hold"] == pytest.approx(-0.28, abs=0.005)


def test_hold_just_past_the_early_end_stops(tmp_path):
    assert "left a Q unchanged" in undecided(tmp_path, rise_close="100p", fall_close="100p", data_delay="420p")


def test_register_that_loses_a_stored_one_stops(tmp_path):
    assert "did not hold the value of the first clock edge" in undecided(tmp_path, leak="10k")


def test_keeper_hold_of_an_ideal_register(tmp_path):
    values = keeper_hold(tmp_path)
    assert values["q_error"] < 0.1
    assert values["q_error"] == max(values[name] for name in KEEPER[:3])


# each register fails one group of cases: a weak keeper, a glitch that reaches the window, and a resistance from D to Q
@pytest.mark.parametrize("failing, changes", [("q_error_pull", {"keep": "1u"}), ("q_error_glitch", {"filter_time": "1p"}),
                                              ("q_error_stopped", {"keep": "20u", "creep": "100k"})])
def test_keeper_hold_takes_the_worst_case(tmp_path, failing, changes):
    values = keeper_hold(tmp_path, **changes)
    assert values[failing] > 0.1
    assert all(values[name] < 0.1 for name in KEEPER[:3] if name != failing)
    assert values["q_error"] == values[failing]
