import pytest

from simulation import SimulationError, read_values, run_ngspice
from test_benches import ROOT, printed_figures, run_on_ideal

BENCH = "keeper_hold_latch"
CASES = ["q_error_pull", "q_error_glitch", "q_error_stopped", "q_error_open"]
FIGURES = CASES + ["q_error"]
# a pulse of about 0.7 ns that a D glitch does not pass, a keeper of 10 kohm and no path from D to Q
KEEPING = {"pulse_time": "1n", "filter_time": "300p", "keep": "100u", "creep": "1t"}


def keeper_hold(folder, **changes):
    return read_values(run_on_ideal(folder, BENCH, "CSP3L_X1_ideal_keeper.spice", KEEPING | changes), FIGURES)


def folded(folder, values):
    """q_error of the deck's own fold, run by ngspice on the given case figures."""
    lines = (ROOT / "benches" / f"{BENCH}.sp").read_text().splitlines()
    start = lines.index("let q_error = q_error_pull")
    end = next(number for number in range(start, len(lines)) if lines[number].startswith("print "))
    settings = [f"let {name} = {value}" for name, value in zip(CASES, values)]
    deck = folder / "fold.sp"
    deck.write_text("\n".join(["fold of the latch keeper hold", "r1 1 0 1k", "v1 1 0 1", ".control", "op", *settings,
                               *lines[start:end + 1], ".endc", ".end", ""]))
    (folder / "run").mkdir()
    return read_values(run_ngspice(deck, folder / "run"), FIGURES)


def test_keeper_hold_of_an_ideal_latch(tmp_path):
    values = keeper_hold(tmp_path)
    assert values["q_error"] < 0.1
    assert values["q_error"] == max(values[name] for name in CASES)


# each latch fails one group of cases: a weak keeper, a glitch that reaches Q in the pulse, and a resistance from D to Q
@pytest.mark.parametrize("failing, changes", [("q_error_pull", {"keep": "1u"}), ("q_error_glitch", {"filter_time": "1p"}),
                                              ("q_error_stopped", {"keep": "20u", "creep": "100k"})])
def test_keeper_hold_takes_the_failing_case(tmp_path, failing, changes):
    values = keeper_hold(tmp_path, **changes)
    assert values[failing] > 0.1
    assert all(values[name] < 0.1 for name in CASES if name != failing)
    assert values["q_error"] == values[failing]


@pytest.mark.parametrize("values", [[0.04, 0.03, 0.02, 0.12], [0.12, 0.02, 0.03, 0.04], [0.01, 0.3, 0.2, 0.05]])
def test_fold_takes_the_worst_case_in_any_order(tmp_path, values):
    assert folded(tmp_path, values)["q_error"] == pytest.approx(max(values))


def test_missing_figure_fails():
    log = "q_error_pull = 1.2e-02\nq_error_glitch = 3.0e-03\nq_error_stopped = 7.3e-04\nq_error = 1.2e-02\n"
    with pytest.raises(SimulationError, match="no value for q_error_open"):
        read_values(log, FIGURES)


def test_garbled_figure_fails():
    log = "q_error_pull = 1.2e-02\nq_error_glitch = nan\nq_error_stopped = 7.3e-04\nq_error_open = 2.9e-04\nq_error = 1.2e-02\n"
    with pytest.raises(SimulationError, match="q_error_glitch has no readable number"):
        read_values(log, FIGURES)


def test_row_figure_missing_from_the_sim_line_fails():
    text = ("keeper_hold_csp3l_x1 tt: q_error_pull=0.012384, q_error_glitch=0.0031, q_error_stopped=0.00072989, "
            "q_error_open=0.00029183\n")
    with pytest.raises(AssertionError, match="no q_error"):
        printed_figures(text, "keeper_hold_csp3l_x1", "tt", FIGURES)
