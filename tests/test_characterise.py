import csv
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from characterise import budget, cells, groups, search, spice, write_check
from characterise.search import BRACKET, MOVES, STEPS, Search

CASES = Path(__file__).parent / "cases"
PS = 1e-12


def boundary_test(boundary):
    return lambda value: value >= boundary


def drive(found, passes):
    search.run([found], lambda asked: [passes(value) for _, value in asked])
    return found


# bisection

def test_bisection_finds_the_boundary_within_a_step():
    found = drive(Search("setup", 0.0), boundary_test(10.3 * PS))
    assert 10.3 * PS <= found.result <= 10.3 * PS + BRACKET / 2 ** STEPS
    assert found.trials == 2 + STEPS


def test_bracket_moves_toward_the_boundary_and_each_move_costs_a_step():
    found = drive(Search("hold", 0.0), boundary_test(-100 * PS))
    assert -100 * PS <= found.result <= -100 * PS + BRACKET / 2 ** (STEPS - 2)
    assert found.trials == 2 + STEPS


def test_boundary_just_inside_the_last_move():
    edge = -BRACKET / 2 - MOVES * BRACKET + 0.5 * PS
    found = drive(Search("hold", 0.0), boundary_test(edge))
    assert edge <= found.result <= edge + BRACKET / 2 ** (STEPS - MOVES)
    assert found.trials == 2 + STEPS


def test_boundary_just_past_the_last_move_stops():
    edge = -BRACKET / 2 - MOVES * BRACKET - 0.5 * PS
    with pytest.raises(spice.CharacteriseError, match="both ends pass"):
        drive(Search("hold in build/deck", 0.0), boundary_test(edge))


def test_ends_that_fail_past_the_last_move_stop():
    edge = BRACKET / 2 + MOVES * BRACKET + 0.5 * PS
    with pytest.raises(spice.CharacteriseError, match="hold in build/deck: both ends fail"):
        drive(Search("hold in build/deck", 0.0), boundary_test(edge))


def test_ends_in_the_wrong_order_stop():
    with pytest.raises(spice.CharacteriseError, match="passes at"):
        drive(Search("setup", 0.0), lambda value: value < 0)


def test_floor_ends_a_search_that_always_passes():
    found = drive(Search("low width", 100 * PS, floor=31 * PS), lambda value: True)
    assert found.result == 31 * PS
    assert found.trials == 3


def test_floor_still_bisects_above_it():
    found = drive(Search("low width", 100 * PS, floor=31 * PS), boundary_test(50 * PS))
    assert 50 * PS <= found.result <= 51 * PS


def test_searches_run_together_in_rounds():
    first, second = Search("a", 0.0), Search("b", 0.0)
    rounds = search.run([first, second], lambda asked: [value >= (5 * PS if found is first else -90 * PS) for found, value in asked])
    assert first.result == pytest.approx(5 * PS, abs=1 * PS)
    assert -90 * PS <= second.result <= -90 * PS + BRACKET / 2 ** (STEPS - 1)
    # the second search moves once and bisects one step less, so both end in the same round
    assert rounds == 1 + STEPS


# a recorded push-out curve of CP3L_X1 at ss

def recorded_curve():
    with open(CASES / "pushout_ss.csv") as handle:
        rows = [row for row in csv.reader(line for line in handle if not line.startswith("#"))]
    header, *rows = rows
    assert header == ["d_after_clk_ps", "clk_q_ps"]
    return [(float(arrival) * PS, float(delay) * PS) for arrival, delay in rows]


def delay_at(curve, arrival):
    for (first, first_delay), (second, second_delay) in zip(curve, curve[1:]):
        if first <= arrival <= second:
            return first_delay + (second_delay - first_delay) * (arrival - first) / (second - first)
    raise AssertionError(f"{arrival} is off the recorded curve")


def test_setup_on_the_recorded_push_out_curve():
    curve = recorded_curve()
    settled = curve[0][1]
    limit = 1.1 * settled
    # the 10 % point, by the curve itself
    point = next(first + (second - first) * (limit - first_delay) / (second_delay - first_delay)
                 for (first, first_delay), (second, second_delay) in zip(curve, curve[1:]) if first_delay <= limit < second_delay)
    assert point == pytest.approx(260 * PS, abs=10 * PS)
    # the bracket starts at 1.1 clk-Q less the D-Q of D arriving at 1.1 clk-Q
    d_q = delay_at(curve, limit) - limit
    found = drive(Search("setup", -(limit - d_q)), lambda setup: delay_at(curve, -setup) <= limit)
    assert -found.result == pytest.approx(point, abs=BRACKET / 2 ** STEPS)
    assert found.trials == 2 + STEPS


# result lines

def test_results_are_read():
    text = "result 0 q_end 1.19999\nresult 0 q_time 3.27627E-09\nresult 1 q_end 3.1E-07\n"
    found = spice.results(text, [(0, "q_end"), (0, "q_time"), (1, "q_end")], "deck.sp")
    assert found[0, "q_time"] == 3.27627e-09


def test_missing_result_fails():
    with pytest.raises(spice.CharacteriseError, match="no q_time for trial 0"):
        spice.results("result 0 q_end 1.19999\n", [(0, "q_end"), (0, "q_time")], "deck.sp")


def test_failed_measure_fails():
    with pytest.raises(spice.CharacteriseError, match="unreadable result line"):
        spice.results("result 0 window_end \n", [(0, "window_end")], "deck.sp")


def test_garbled_result_fails():
    with pytest.raises(spice.CharacteriseError, match="unreadable result line"):
        spice.results("result 0 q_end 1.1999x9\n", [(0, "q_end")], "deck.sp")


def test_repeated_result_fails():
    with pytest.raises(spice.CharacteriseError, match="printed twice"):
        spice.results("result 0 q_end 1.2\nresult 0 q_end 1.2\n", [(0, "q_end")], "deck.sp")


def test_deck_that_does_not_converge_stops(tmp_path):
    # two sources that fight leave no operating point, and ngspice exits 0 all the same
    deck = "\n".join(["no convergence", "v1 a 0 1", "v2 a 0 2", "r1 a 0 1k", ".control", "tran 1p 1n",
                      "quit", ".endc", ".end", ""])
    with pytest.raises(spice.CharacteriseError, match="timestep too small"):
        spice.run(deck, tmp_path, "diverge", timeout=60)


def test_missing_ngspice_stops(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.CharacteriseError, match="not on PATH"):
        spice.run("title\n.end\n", tmp_path, "empty")


# budget

def result(trials, kind="ff"):
    return {"cell": "CP3L_X1", "kind": kind, "corner": {"name": "ss"}, "budget": {"trials": trials}}


def test_budget_at_its_limit_passes():
    budget.check([result(budget.BUDGET["ff"])])


def test_budget_just_past_its_limit_fails():
    with pytest.raises(spice.CharacteriseError, match="past its budget of 277"):
        budget.check([result(budget.BUDGET["ff"] + 1)])


def test_budget_judges_every_cell_in_either_order():
    over, under = result(300), result(200)
    for order in ([over, under], [under, over]):
        with pytest.raises(spice.CharacteriseError, match="300 trials"):
            budget.check(order)


def test_budget_of_an_unknown_kind_fails():
    with pytest.raises(spice.CharacteriseError, match="no 'nokind'"):
        budget.check([result(10, kind="nokind")])


# corners

def test_corner_library_names():
    corners = spice.corners()
    assert corners["tt"].library == "ppl_sg13g2_typ_1p20V_25C"
    assert corners["ss"].library == "ppl_sg13g2_slow_1p08V_125C"
    assert spice.FAST.library == "ppl_sg13g2_fast_1p32V_m40C"


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "nokit.limits.toml"
    path.write_text('kind = "cells"\nkit = "nokit"\n')
    with pytest.raises(spice.CharacteriseError, match="names no corner"):
        spice.corners(path)


# ff write check

# the passing case is the build itself, which runs the check on the extracted netlist
def test_fast_write_fails_on_a_short_pulse(tmp_path):
    cell = cells.CELLS["CP3L_X1"]
    with pytest.raises(spice.CharacteriseError, match="fails the pulse write with the ff models"):
        write_check.fast_write(cell, tmp_path, netlist=CASES / "CP3L_X1_short_chain.spice")


# cross-checks of the energy and capacitance methods on a known capacitor

def with_capacitor(folder, node, farads):
    text = (spice.ROOT / "cells" / "CP3L_X1.spice").read_text()
    path = folder / f"CP3L_X1_{node}.spice"
    path.write_text(text.replace(".ends", f"Cknown {node} VSS {farads:g}\n.ends"))
    return path


def input_figures(folder, netlist):
    corner = spice.corners()["tt"]
    with ThreadPoolExecutor(2) as pool:
        work = groups.Cell(cells.CELLS["CP3L_X1"], corner, folder, pool, netlist=netlist)
        return work.inputs([groups.SLEWS[2]], 0.0)


def test_clock_capacitance_grows_by_a_known_capacitor(tmp_path):
    known = 20e-15
    _, plain = input_figures(tmp_path / "plain", spice.ROOT / "cells" / "CP3L_X1.spice")
    _, loaded = input_figures(tmp_path / "loaded", with_capacitor(tmp_path, "CLK", known))
    for edge in ("rise", "fall"):
        assert loaded["CLK"][edge] - plain["CLK"][edge] == pytest.approx(known, rel=0.05)
        assert loaded["D"][edge] == pytest.approx(plain["D"][edge], rel=0.02)


def test_clock_energy_grows_by_cv2_on_the_edge_that_charges(tmp_path):
    # clk_n rises as CLK falls, so VDD charges the capacitor on the falling edge and nothing on the rising edge
    known, vdd = 20e-15, spice.corners()["tt"].vdd
    plain, _ = input_figures(tmp_path / "plain", spice.ROOT / "cells" / "CP3L_X1.spice")
    loaded, _ = input_figures(tmp_path / "loaded", with_capacitor(tmp_path, "clk_n", known))
    for plain_group, loaded_group in zip(plain["CLK"], loaded["CLK"]):
        assert loaded_group["fall"][0] - plain_group["fall"][0] == pytest.approx(known * vdd ** 2, rel=0.1)
        assert abs(loaded_group["rise"][0] - plain_group["rise"][0]) < 0.1 * known * vdd ** 2
