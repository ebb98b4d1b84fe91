import csv
import re
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from characterise import budget, cells, deck, generator, groups, latch, search, spice, write_check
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


@pytest.mark.parametrize("kind, limit", [("ff_bank", 277), ("latch", 254), ("generator", 59)])
def test_budget_of_each_kind(kind, limit):
    budget.check([result(limit, kind)])
    with pytest.raises(spice.CharacteriseError, match=f"{limit + 1} trials, past its budget of {limit}"):
        budget.check([result(limit + 1, kind)])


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


# write check at ff, sf and fs

# the passing case is the build itself, which runs the check on the extracted netlist
def test_fast_write_fails_on_a_short_pulse(tmp_path):
    cell = cells.CELLS["CP3L_X1"]
    with pytest.raises(spice.CharacteriseError, match="fails the pulse write with the ff models"):
        write_check.check(cell, tmp_path, netlist=CASES / "CP3L_X1_short_chain.spice")


def fake_writes(monkeypatch, logs):
    """spice.run in place of ngspice, returning the log given for the corner of the deck's models or raising its error."""
    runs = []

    def run(text, folder, name):
        corner = re.search(r"^\.lib \S*/cornerMOSlv\.lib mos_(\w+)$", text, re.M)[1]
        runs.append((corner, Path(folder), text))
        if isinstance(logs[corner], Exception):
            raise logs[corner]
        return logs[corner], 0.0

    monkeypatch.setattr(spice, "run", run)
    return runs


def write_logs(**errors):
    return {corner: f"pulse write\n\nq_high              =  1.2\nq_error             =  {value}\n" for corner, value in errors.items()}


def check_write(tmp_path):
    return write_check.check(cells.CELLS["CP3L_X1"], tmp_path / "write", netlist=tmp_path / "unused.spice")


def test_write_runs_each_corner_in_its_own_folder(tmp_path, monkeypatch):
    runs = fake_writes(monkeypatch, write_logs(ff=0.002, sf=0.003, fs=0.004))
    assert check_write(tmp_path) == {"ff": 0.002, "sf": 0.003, "fs": 0.004}
    assert [(corner, folder) for corner, folder, _ in runs] == [(name, tmp_path / "write" / name) for name in ("ff", "sf", "fs")]
    decks = {corner: text for corner, _, text in runs}
    assert ".temp -40" in decks["ff"] and ".param vdd=1.32" in decks["ff"]
    for corner in ("sf", "fs"):
        assert f"cornerMOShv.lib mos_{corner}" in decks[corner] and "cornerDIO.lib dio_tt" in decks[corner]
        assert ".temp 25" in decks[corner] and ".param vdd=1.2\n" in decks[corner]


@pytest.mark.parametrize("failing", ["ff", "sf", "fs"])
def test_write_failing_at_one_corner_stops(tmp_path, monkeypatch, failing):
    passing = iter([0.03, 0.07])
    fake_writes(monkeypatch, write_logs(**{corner: 0.4 if corner == failing else next(passing) for corner in ("ff", "sf", "fs")}))
    with pytest.raises(spice.CharacteriseError, match=rf"fails the pulse write with the {failing} models: q_error ") as raised:
        check_write(tmp_path)
    assert str(raised.value).count("with the") == 1


@pytest.mark.parametrize("ff, fs", [(0.3, 0.9), (0.9, 0.3)])
def test_write_failing_at_two_corners_names_both(tmp_path, monkeypatch, ff, fs):
    fake_writes(monkeypatch, write_logs(ff=ff, sf=0.001, fs=fs))
    with pytest.raises(spice.CharacteriseError, match=f"with the ff models, with the fs models: q_error ff {ff}, sf 0.001, fs {fs} of VDD"):
        check_write(tmp_path)


def test_write_at_its_limit_passes(tmp_path, monkeypatch):
    fake_writes(monkeypatch, write_logs(ff=0.01, sf=write_check.LIMIT, fs=0.02))
    assert check_write(tmp_path)["sf"] == write_check.LIMIT


def test_write_just_past_its_limit_fails(tmp_path, monkeypatch):
    fake_writes(monkeypatch, write_logs(ff=0.01, sf=write_check.LIMIT + 0.0001, fs=0.02))
    with pytest.raises(spice.CharacteriseError, match="with the sf models"):
        check_write(tmp_path)


@pytest.mark.parametrize("line", ["", "q_error = 0.0.1", "q_error = nan", "q_error = failed", "q_error = 0.01\nq_error = 0.01"])
def test_write_without_a_single_q_error_fails(tmp_path, monkeypatch, line):
    logs = write_logs(ff=0.01, fs=0.02) | {"sf": f"pulse write\n\n{line}\n"}
    fake_writes(monkeypatch, logs)
    with pytest.raises(spice.CharacteriseError, match=r"write/sf/pulse_write\.sp printed no single q_error"):
        check_write(tmp_path)


def test_write_that_does_not_converge_at_one_corner_stops(tmp_path, monkeypatch):
    logs = write_logs(ff=0.01, sf=0.01) | {"fs": spice.CharacteriseError("write/fs/pulse_write.sp: timestep too small")}
    fake_writes(monkeypatch, logs)
    with pytest.raises(spice.CharacteriseError, match="fs/pulse_write.sp: timestep too small"):
        check_write(tmp_path)


def test_write_without_its_bench_fails(tmp_path, monkeypatch):
    fake_writes(monkeypatch, write_logs(ff=0.01, sf=0.01, fs=0.01))
    with pytest.raises(spice.CharacteriseError, match="nokit_write.sp is missing"):
        write_check.check(cells.CELLS["CP3L_X1"], tmp_path, netlist=tmp_path / "unused.spice", bench=tmp_path / "nokit_write.sp")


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


# deck fixture

def register_trial():
    return deck.Trial({"clk": [(0.0, 0.0)], "d": [(0.0, 0.0)]}, {"q": 1e-15}, 1e-9)


def test_register_fixture_lines():
    cell = cells.CELLS["CP3L_X1"]
    fixture = deck.fixture(cell.name, cell.ports, cell.directions)
    assert fixture.lines(register_trial()) == ["vclk clk 0 pwl(0 0)", "vd d 0 pwl(0 0)", "xdut q clk d vdd 0 CP3L_X1",
                                               "cload q 0 1e-15"]
    assert fixture.alters(register_trial()) == ["alter @vclk[pwl] = [ 0 0 ]", "alter @vd[pwl] = [ 0 0 ]", "alter cload = 1e-15"]


def test_bank_fixture_names_each_bit():
    cell = cells.CELLS["CSP3L_B4_X1"]
    fixture = deck.fixture(cell.name, cell.ports, cell.directions)
    assert fixture.inputs == ("clk", "d0", "d1", "d2", "d3")
    assert fixture.outputs == ("q0", "q1", "q2", "q3")
    trial = deck.Trial({name: [(0.0, 0.0)] for name in fixture.inputs}, {name: 1e-15 for name in fixture.outputs}, 1e-9)
    assert "xdut q0 q1 q2 q3 clk d0 d1 d2 d3 vdd 0 CSP3L_B4_X1" in fixture.lines(trial)
    assert "cload_q3 q3 0 1e-15" in fixture.lines(trial)


def test_trial_without_a_driven_node_fails():
    cell = cells.CELLS["CP3L_X1"]
    fixture = deck.fixture(cell.name, cell.ports, cell.directions)
    trial = register_trial()
    del trial.waves["d"]
    with pytest.raises(spice.CharacteriseError, match="drives d wrongly"):
        deck.text(fixture, "cell.spice", spice.corners()["tt"], [trial], "title")


def test_trial_with_a_foreign_node_fails():
    cell = cells.CELLS["CP3L_X1"]
    fixture = deck.fixture(cell.name, cell.ports, cell.directions)
    trial = register_trial()
    trial.waves["p"] = [(0.0, 0.0)]
    with pytest.raises(spice.CharacteriseError, match="p not a node of its fixture"):
        deck.text(fixture, "cell.spice", spice.corners()["tt"], [trial], "title")


# latch and generator

def test_enable_drives_p_and_pn_as_complements_with_one_slew():
    corner = spice.corners()["ss"]
    waves = latch.enable(corner, groups.SLEWS[3], (latch.EDGE_A, latch.EDGE_B), (latch.OPEN, None))
    assert [time for time, _ in waves["p"]] == [time for time, _ in waves["pn"]]
    assert all(p + pn == pytest.approx(corner.vdd) for (_, p), (_, pn) in zip(waves["p"], waves["pn"]))
    assert waves["p"][-1][1] == corner.vdd


@pytest.mark.parametrize("skew", [-150 * PS, 150 * PS])
def test_enable_skews_pn_of_one_pulse(skew):
    corner = spice.corners()["tt"]
    plain = latch.enable(corner, groups.SLEWS[0], (latch.EDGE_A, latch.EDGE_B), (latch.OPEN, latch.CONSTRAINT_HIGH))
    skewed = latch.enable(corner, groups.SLEWS[0], (latch.EDGE_A, latch.EDGE_B), (latch.OPEN, latch.CONSTRAINT_HIGH), (0.0, skew))
    assert skewed["p"] == plain["p"]
    assert skewed["pn"][:5] == plain["pn"][:5]
    assert [time - shift for (time, _), (shift, _) in zip(skewed["pn"][5:], plain["pn"][5:])] == pytest.approx([skew] * 4)


@pytest.mark.parametrize("drive, latches", [("X1", 4), ("X2", 8)])
def test_generator_limit_is_the_fanout_and_the_wire(drive, latches):
    assert generator.limit(2.0e-15, drive) == pytest.approx(latches * 2.0e-15 + 10e-15)


def test_generator_load_axis_ends_at_its_limit():
    axis = generator.load_axis(18.2e-15)
    assert axis[-1] == pytest.approx(18.2e-15)
    assert all(later > earlier for earlier, later in zip(axis, axis[1:]))


# bits of a bank searched together

class Boundaries(groups.Cell):
    """A register whose trials are judged by a setup and hold boundary per bit in place of ngspice."""

    def __init__(self, boundaries, name="CSP3L_B4_X1", window=300 * PS, dq=None):
        super().__init__(cells.CELLS[name], spice.corners()["tt"], Path("unused"), None, netlist=Path("unused.spice"))
        self.boundaries, self.window, self.dq = boundaries, window, dq
        self.searched = Counter()

    def constraint_trial(self, clock_slew, data_slew, kind, edge, offsets, race="write"):
        trial = super().constraint_trial(clock_slew, data_slew, kind, edge, offsets, race)
        trial.kind, trial.search = kind, (data_slew, clock_slew, kind, edge, race)
        return trial

    def run_split(self, group, trials, parts):
        self.trials += len(trials)
        self.searched.update(trial.search for trial in trials)
        return [self.value(trial) for trial in trials]

    def value(self, trial):
        value = {}
        if trial.kind == "window":
            value["window_end"] = groups.EDGE_B + self.window
            value |= {f"reset{index}": groups.EDGE_B + groups.HIGH + 100 * PS for index in range(len(self.cell.reset))}
        for bit, (_, _, _, _, tag) in enumerate(self.bits):
            setup, hold = self.boundaries[bit]
            passed = {"setup": groups.EDGE_B - trial.d_times[bit] >= setup, "hold": trial.d_times[bit] - groups.EDGE_B >= hold}
            bit_value = trial.final if passed.get(trial.kind, True) else 1 - trial.final
            value[f"q_end{tag}"] = self.corner.vdd * bit_value
            if f"q_far{tag}" in trial.names():
                value[f"q_far{tag}"] = value[f"q_end{tag}"]
            elif bit_value == trial.final:
                value[f"q_time{tag}"] = groups.EDGE_B + 100 * PS if self.dq is None else trial.d_times[bit] + self.dq
        return value


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_bank_bits_find_their_own_boundaries(order):
    boundaries = [[(40 * PS, 200 * PS), (55 * PS, 230 * PS), (25 * PS, 170 * PS), (70 * PS, 260 * PS)][bit] for bit in order]
    work = Boundaries(boundaries)
    clkq = {name: [[100 * PS] * len(groups.LOADS) for _ in groups.SLEWS] for name in ("cell_rise", "cell_fall")}
    tables, _, _ = work.constraints([(clkq, None)] * 4)
    # within a step of the bracket after three moves, and each bit nearer its own boundary than any other bit's
    for bit, (setup, hold) in enumerate(boundaries):
        for edge in ("rise", "fall"):
            for row in tables[bit]["setup"][edge]:
                assert all(setup <= value <= setup + BRACKET / 2 ** (STEPS - 3) for value in row)
            for row in tables[bit]["hold"][edge]:
                assert all(hold <= value <= hold + BRACKET / 2 ** (STEPS - 3) for value in row)
    # the bank costs the trials of one register: 12 references, 16 searches of up to 8 and a hold after a write per hold
    assert work.trials <= 12 + 16 * 8 + 8


# fall of a bank bit with the other bits at 0

class Falls(groups.Cell):
    """A bank whose trials give each bit a fall at a fixed delay after its own edge in place of ngspice."""

    def __init__(self, delays, stuck=None):
        super().__init__(cells.CELLS["CSP3L_B4_X1"], spice.corners()["tt"], Path("unused"), None, netlist=Path("unused.spice"))
        self.delays, self.stuck = delays, stuck

    def run_split(self, group, trials, parts):
        self.trials += len(trials)
        values = []
        for trial in trials:
            value = {}
            for bit, (_, _, _, _, tag) in enumerate(self.bits):
                time = trial.edges[bit] + self.delays[bit]
                value |= {f"low_start{tag}": self.corner.vdd, f"low_fall_20{tag}": time + 10 * PS, f"low_fall_50{tag}": time,
                          f"low_fall_80{tag}": time - 10 * PS, f"low_end{tag}": self.corner.vdd if bit == self.stuck else 0.0}
            values.append(value)
        return values


def level_at(points, time):
    """The value of a PWL wave at a time that no ramp crosses."""
    return [level for start, level in points if start <= time][-1]


def test_others_low_trial_holds_one_bit_at_1_for_each_edge():
    work = Falls([300 * PS] * 4)
    trial = work.others_low_trial(groups.SLEWS[2], groups.LOADS[4])
    edges = [groups.EDGE_A, *trial.edges]
    assert [round(edge / PS) for edge in edges] == [300, 3600, 6900, 10200, 13500]
    for bit in range(4):
        data = trial.waves[f"d{bit}"]
        # each bit stores 1 on the edge before its own and 0 on its own, while every other bit stores 0
        assert [level_at(data, edge) for edge in edges] == [work.corner.vdd if index == bit else 0.0 for index in range(5)]
        assert f"low_fall_50_{bit}" in trial.names() and f"low_end_{bit}" in trial.names()
    assert trial.stop == pytest.approx(edges[-1] + groups.HIGH)


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_others_low_tables_take_each_bits_own_edge(order):
    delays = [(340 + 2 * bit) * PS for bit in order]
    tables = Falls(delays).others_low()
    for bit, found in enumerate(tables):
        assert all(value == pytest.approx(delays[bit]) for row in found["cell_fall"] for value in row)
        assert all(value == pytest.approx(20 * PS) for row in found["fall_transition"] for value in row)


def test_others_low_bit_that_stays_high_stops():
    with pytest.raises(spice.CharacteriseError, match=r"Q\[2\] did not fall alone"):
        Falls([300 * PS] * 4, stuck=2).others_low()


# hold bracket of a cycle without a write

def test_hold_bracket_starts_at_the_window_end():
    starts = groups.brackets(480 * PS, 150 * PS, 230 * PS)
    assert starts["hold"] == ("quiet", 480 * PS, None)
    assert starts["setup"] == ("write", pytest.approx(-80 * PS), 230 * PS)


# a D-Q of 150 ps puts the window end less the D-Q two moves from a hold 40 ps inside the window
def register_constraints(hold, window):
    work = Boundaries([(-100 * PS, hold)], "CP3L_X1", window, dq=150 * PS)
    clkq = {name: [[100 * PS] * len(groups.LOADS) for _ in groups.SLEWS] for name in ("cell_rise", "cell_fall")}
    tables, _, _ = work.constraints([(clkq, None)])
    return tables[0]["hold"], work.searched


# a hold 40 ps inside the window, 40 ps past its end, and just inside the last move
@pytest.mark.parametrize("inside, moves", [(40 * PS, 1), (-40 * PS, 1), (BRACKET / 2 + MOVES * BRACKET - 0.5 * PS, MOVES)])
def test_hold_bracket_moves_from_the_window_end(inside, moves):
    window = 480 * PS
    holds, searched = register_constraints(window - inside, window)
    for edge in ("rise", "fall"):
        for row in holds[edge]:
            assert all(window - inside <= value <= window - inside + BRACKET / 2 ** (STEPS - moves) for value in row)
    quiet = [count for (_, _, kind, _, race), count in searched.items() if (kind, race) == ("hold", "quiet")]
    assert len(quiet) == 8 and max(quiet) <= 2 + STEPS


def test_hold_just_past_the_last_move_stops():
    window = 480 * PS
    with pytest.raises(spice.CharacteriseError, match=r"CP3L_X1 tt hold \(quiet\) \w+ at clock slew .* both ends pass"):
        register_constraints(window - BRACKET / 2 - MOVES * BRACKET - 0.5 * PS, window)


# inner nodes for the leakage states

HIERARCHY = """.subckt BANK Q0 Q1 CLK D0 D1 VDD VSS
Xbit0 Q0 D0 P PN VDD VSS LATCH
Xbit1 Q1 D1 P PN VDD VSS LATCH
Xpulse P PN CLK VDD VSS GEN
.ends
.subckt LATCH Q D P PN VDD VSS
XN1 qb Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP1 qb Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u
C1 qb VSS 1f
.ends
.subckt GEN P PN CLK VDD VSS
XN1 clk_n CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XN2 PN clk_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XN3 P PN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends
"""


def test_inner_nodes_of_a_flat_cell():
    assert groups.subcircuit_nodes(HIERARCHY, "LATCH") == {"qb"}


def test_inner_nodes_of_placed_subcircuits_carry_the_instance():
    assert groups.subcircuit_nodes(HIERARCHY, "BANK") == {"P", "PN", "xbit0.qb", "xbit1.qb", "xpulse.clk_n"}


def test_inner_nodes_of_a_missing_subcircuit_fail():
    with pytest.raises(spice.CharacteriseError, match="no subcircuit NOCELL"):
        groups.subcircuit_nodes(HIERARCHY, "NOCELL")


# the latch and the generator share their figures in one build

@pytest.mark.parametrize("chosen", [["CSP3L_PG_X1"], ["CSP3L_X1"], ["CP3L_X1", "CSP3L_X1"]])
def test_latch_and_generator_are_built_together(tmp_path, monkeypatch, chosen):
    from characterise import __main__ as command
    monkeypatch.setattr("sys.argv", ["characterise", "build", *chosen, "--out", str(tmp_path)])
    with pytest.raises(spice.CharacteriseError, match="are built together"):
        command.main()


def test_fanout_is_the_mean_of_rise_and_fall():
    from characterise import __main__ as command
    measured = {"P": {"rise": 3.0e-15, "fall": 3.4e-15}, "PN": {"rise": 3.5e-15, "fall": 3.3e-15}, "D": {"rise": 9e-15, "fall": 9e-15}}
    assert command.fanout(measured) == {"P": pytest.approx(3.2e-15), "PN": pytest.approx(3.4e-15)}


def test_a_failed_latch_stops_the_waiting_generator(tmp_path, monkeypatch):
    from concurrent.futures import Future

    from characterise import __main__ as command

    def broken(*arguments, **keywords):
        raise spice.CharacteriseError("latch deck failed")

    monkeypatch.setattr(latch, "characterise", broken)
    corner = spice.corners()["tt"]
    shared = {name: {"tt": Future()} for name in ("pins", "skew")}
    with pytest.raises(spice.CharacteriseError, match="latch deck failed"):
        command.start(cells.CELLS["CSP3L_X1"], corner, tmp_path, None, shared)
    with pytest.raises(spice.CharacteriseError, match="latch deck failed"):
        shared["pins"]["tt"].result(timeout=1)


class Skews(generator.Generator):
    """The generator with its skew trials answered from a list in place of ngspice."""

    def __init__(self, skews):
        super().__init__(cells.CELLS["CSP3L_PG_X1"], spice.corners()["tt"], Path("unused"), None, netlist=Path("unused.spice"))
        self.skews = skews

    def run_split(self, group, trials, parts):
        self.loads = [trial.loads for trial in trials]
        return [{"p_end_50": 4.0e-9, "pn_end_50": 4.0e-9 + skew} for skew in self.skews]


@pytest.mark.parametrize("skews", [[-140, -180, -200, -240, -141, -178, -199, -238],
                                   [-238, -199, -178, -141, -240, -200, -180, -140]])
def test_skew_takes_the_least_and_greatest_in_either_order(skews):
    work = Skews([value * PS for value in skews])
    found = work.skew({"P": 3.3e-15, "PN": 3.4e-15})
    assert found["least"] == pytest.approx(-240 * PS)
    assert found["greatest"] == pytest.approx(-140 * PS)
    assert len(found["cases"]) == 8
    # four latches on each net, with none or the bench's wire
    assert {round(loads["p"] * 1e15, 2) for loads in work.loads} == {13.2, 25.7}
    assert {round(loads["pn"] * 1e15, 2) for loads in work.loads} == {13.6, 26.1}


# cell area from the built LEF

def test_area_reads_the_built_lef(tmp_path):
    cell = cells.CELLS["CP3L_X1"]
    folder = tmp_path / "build" / "lef"
    folder.mkdir(parents=True)
    (folder / "CP3L_X1.lef").write_text("MACRO CP3L_X1\n  SIZE 16.32 BY 3.78 ;\nEND CP3L_X1\n")
    assert cell.area(tmp_path) == 61.6896


def test_area_of_a_missing_or_garbled_lef_fails(tmp_path):
    cell = cells.CELLS["CP3L_X1"]
    with pytest.raises(spice.CharacteriseError, match="is missing"):
        cell.area(tmp_path)
    folder = tmp_path / "build" / "lef"
    folder.mkdir(parents=True)
    (folder / "CP3L_X1.lef").write_text("MACRO CP3L_X1\n  SIZE 16.32 3.78 ;\nEND CP3L_X1\n")
    with pytest.raises(spice.CharacteriseError, match="has no SIZE"):
        cell.area(tmp_path)
