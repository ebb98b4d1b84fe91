import math
from concurrent.futures import ThreadPoolExecutor

import pytest

from characterise import liberty, spice
from characterise.verilog import point

ROOT = spice.ROOT
NS = 1e-9
# the study's grid point, CLK slew in ns and load on every Q in pF
SLEW, LOAD = 0.0966, 0.0234
PERIOD, HIGH, DATA_LEAD, FIRST = 4.5, 2.2, 1.5, 1.0
SHARE, FLOOR = 0.05, 0.002
CORNERS = ("tt", "ss")
# Q after each clock edge, bit 0 first: each bit written alone while the others hold 0, all four written, each bit
# written alone while the others hold 1, all four written, and two falls beside one and two bits at 1
STATES = ["0000",
          "1000", "0000", "0100", "0000", "0010", "0000", "0001", "0000",
          "1111",
          "0111", "1111", "1011", "1111", "1101", "1111", "1110", "1111",
          "0000",
          "1100", "0100", "1110", "0110"]


class RowError(Exception):
    pass


# Liberty

def arcs_of(path, bit):
    """The CLK to Q[bit] arcs of CSP3L_B4_X1 as (when or None, {table: delay in ns at the grid point})."""
    cell = liberty.read(path).one("cell", "CSP3L_B4_X1")
    pin = cell.one("bus", "Q").one("pin", f"Q[{bit}]")
    found = []
    for group in pin.find("timing"):
        if group.attributes.get("related_pin") != "CLK" or group.attributes.get("timing_type") != "rising_edge":
            continue
        delays = {}
        for kind in ("cell_rise", "cell_fall"):
            if not group.find(kind):
                continue
            table = group.table(kind)
            row = point(table.indexes[0], SLEW, "CLK slew", f"Q[{bit}] {kind}")
            column = point(table.indexes[1], LOAD, "load", f"Q[{bit}] {kind}")
            delays[kind] = table.values[row][column]
        found.append((group.attributes.get("when"), delays))
    if not any(when is None for when, _ in found):
        raise RowError(f"Q[{bit}] has no CLK arc without a when")
    return found


def holds(when, state):
    """Whether a when, a product of Q[n] and !Q[n], holds in a state given bit 0 first."""
    for term in when.split("&"):
        name = term.strip().lstrip("!")
        if not name.startswith("Q[") or not name.endswith("]") or not name[2:-1].isdigit() or int(name[2:-1]) >= len(state):
            raise RowError(f"when {when!r} names {name}, not a bit of the bank")
        if (state[int(name[2:-1])] == "1") == term.strip().startswith("!"):
            return False
    return True


def expected(arcs, bit, before, after):
    """(low, high) in ns for the bit's edge: one table where the arcs give that case, both falls where it lies between."""
    kind = "cell_rise" if after[bit] == "1" else "cell_fall"
    tables = [delays[kind] for when, delays in arcs if kind in delays and (when is None or holds(when, before))]
    if not tables:
        raise RowError(f"no {kind} arc of Q[{bit}] holds from Q={before}")
    others = [before[other] for other in range(len(before)) if other != bit]
    chosen = [delays[kind] for when, delays in arcs if when is not None and kind in delays and holds(when, before)]
    if chosen:
        return min(chosen), min(chosen)
    if kind == "cell_rise" or all(value == "1" for value in others):
        plain = [delays[kind] for when, delays in arcs if when is None]
        return plain[0], plain[0]
    every = [delays[kind] for _, delays in arcs if kind in delays]
    return min(every), max(every)


def within(measured, low, high):
    return low - max(SHARE * low, FLOOR) <= measured <= high + max(SHARE * high, FLOOR)


# deck

def edges():
    return [FIRST + index * PERIOD for index in range(len(STATES))]


def deck(corner, netlist):
    ramp = SLEW / 0.6
    times = edges()
    clock = ["0 0"]
    for time in times:
        clock += [f"{time - ramp / 2:.4f}n 0", f"{time + ramp / 2:.4f}n {{vdd}}", f"{time + HIGH - ramp / 2:.4f}n {{vdd}}",
                  f"{time + HIGH + ramp / 2:.4f}n 0"]
    lines = ["clk-Q of each bit of CSP3L_B4_X1 by what the other bits write", spice.header(corner).rstrip(),
             f".include {netlist}", "vdd vdd 0 {vdd}", f"vclk clk 0 pwl({' '.join(clock)})"]
    for bit in range(4):
        level = lambda state: "{vdd}" if state[bit] == "1" else "0"
        points = [f"0 {level(STATES[0])}"]
        for index in range(1, len(STATES)):
            if STATES[index][bit] != STATES[index - 1][bit]:
                change = times[index] - DATA_LEAD
                points += [f"{change - 0.025:.4f}n {level(STATES[index - 1])}", f"{change + 0.025:.4f}n {level(STATES[index])}"]
        lines += [f"vd{bit} d{bit} 0 pwl({' '.join(points)})", f"cq{bit} q{bit} 0 {LOAD}p"]
    # the characteriser's step, which its delay tables take too
    lines += ["xbank q0 q1 q2 q3 clk d0 d1 d2 d3 vdd 0 CSP3L_B4_X1", ".control", "set noaskquit",
              f"tran 5p {times[-1] + PERIOD - 0.5:.4f}n 0 5p"]
    for index, time in enumerate(times):
        settled = time + PERIOD - 0.5
        for bit in range(4):
            lines.append(f"meas tran level_{index}_{bit} find v(q{bit}) at={settled:.4f}n")
            if index and STATES[index][bit] != STATES[index - 1][bit]:
                sense = "rise" if STATES[index][bit] == "1" else "fall"
                lines.append(f"meas tran cross_{index}_{bit} when v(q{bit})={{vdd/2}} {sense}=1 td={time:.4f}n")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines).replace("{vdd/2}", f"{corner.vdd / 2:g}")


def measured(text, corner):
    """The clk-Q in ns of every bit that an edge changes, after checking that each edge left every bit on its rail."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=" and words[0].startswith(("level_", "cross_")):
            try:
                values[words[0]] = float(words[2])
            except ValueError:
                raise RowError(f"unreadable measurement: {line.strip()!r}") from None
    times = edges()
    delays = {}
    for index, state in enumerate(STATES):
        for bit in range(4):
            level = values.get(f"level_{index}_{bit}")
            if level is None or not math.isfinite(level):
                raise RowError(f"no level of Q[{bit}] after edge {index}")
            if abs(level - (corner.vdd if state[bit] == "1" else 0.0)) > 0.1 * corner.vdd:
                raise RowError(f"Q[{bit}] is {level:.3f} V after edge {index}, not {state[bit]}")
            if index and state[bit] != STATES[index - 1][bit]:
                if f"cross_{index}_{bit}" not in values:
                    raise RowError(f"no edge of Q[{bit}] after edge {index}")
                delays[index, bit] = values[f"cross_{index}_{bit}"] / NS - times[index]
    return delays


def misses(delays, arcs):
    """Each edge outside its tables, as (edge, bit, Q before, Q after, ns, low, high)."""
    found = []
    for (index, bit), delay in sorted(delays.items()):
        low, high = expected(arcs[bit], bit, STATES[index - 1], STATES[index])
        if not within(delay, low, high):
            found.append((index, bit, STATES[index - 1], STATES[index], round(delay, 4), low, high))
    return found


def simulate(corner_name, folder):
    corner = spice.corners()[corner_name]
    netlist = ROOT / "build" / "extracted" / "CSP3L_B4_X1.spice"
    if not netlist.is_file():
        raise RowError(f"{netlist} is missing, run make extract first")
    text, _ = spice.run(deck(corner, netlist), folder, f"bank_bit_delay_{corner_name}")
    return measured(text, corner)


def committed_arcs(corner_name):
    paths = sorted((ROOT / "lib" / corner_name).glob("*.lib"))
    if len(paths) != 1:
        raise RowError(f"lib/{corner_name} holds {len(paths)} Liberty files, not one")
    return [arcs_of(paths[0], bit) for bit in range(4)]


# the row: every bit's clk-Q within 5 % or 2 ps of the Liberty, at tt and ss

def test_bank_bit_delay_row(tmp_path):
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        runs = {name: pool.submit(simulate, name, tmp_path / name) for name in CORNERS}
        delays = {name: run.result() for name, run in runs.items()}
    found = {name: misses(delays[name], committed_arcs(name)) for name in CORNERS}
    assert not any(found.values()), f"clk-Q outside the Liberty, as (edge, bit, Q before, Q after, ns, low, high): {found}"


# the parts of the row

ARCS = [(None, {"cell_rise": 0.446, "cell_fall": 0.389}), ("!Q[1]&!Q[2]&!Q[3]", {"cell_fall": 0.342})]


@pytest.mark.parametrize("before, after, want", [
    ("1000", "0000", (0.342, 0.342)),
    ("1111", "0111", (0.389, 0.389)),
    ("1111", "0000", (0.389, 0.389)),
    ("1100", "0100", (0.342, 0.389)),
    ("0111", "1111", (0.446, 0.446)),
    ("0000", "1000", (0.446, 0.446)),
])
def test_case_takes_its_arc(before, after, want):
    assert expected(ARCS, 0, before, after) == want


def test_between_case_takes_both_tables_in_either_order():
    swapped = [(None, {"cell_rise": 0.446, "cell_fall": 0.342}), ("!Q[1]&!Q[2]&!Q[3]", {"cell_fall": 0.389})]
    assert expected(ARCS, 0, "1010", "0010") == (0.342, 0.389)
    assert expected(swapped, 0, "1010", "0010") == (0.342, 0.389)


def test_old_liberty_takes_the_fall_of_all_four():
    assert expected(ARCS[:1], 0, "1000", "0000") == (0.389, 0.389)


@pytest.mark.parametrize("value, inside", [(0.3250, True), (0.3248, False), (0.4084, True), (0.4086, False)])
def test_just_inside_and_past_five_percent(value, inside):
    assert within(value, 0.342, 0.389) is inside


@pytest.mark.parametrize("value, inside", [(0.0219, True), (0.0181, True), (0.0225, False), (0.0175, False)])
def test_two_picosecond_floor(value, inside):
    assert within(value, 0.020, 0.020) is inside


def test_when_of_another_cell_fails():
    with pytest.raises(RowError, match="names D\\[1\\]"):
        holds("!D[1]&!Q[2]", "1000")


def test_no_plain_arc_fails(tmp_path):
    path = tmp_path / "bank.lib"
    path.write_text('library (nokit) {\n  cell (CSP3L_B4_X1) {\n    bus (Q) {\n      pin (Q[0]) {\n        timing () {\n'
                    '          related_pin : "CLK";\n          timing_type : rising_edge;\n          when : "!Q[1]";\n'
                    '        }\n      }\n    }\n  }\n}\n')
    with pytest.raises(RowError, match="no CLK arc without a when"):
        arcs_of(path, 0)


def log_of(changes=None):
    """A log with every level on its rail and every edge 0.4 ns after the clock, with changes to single lines."""
    corner = spice.corners()["tt"]
    lines = {}
    for index, (state, time) in enumerate(zip(STATES, edges())):
        for bit in range(4):
            lines[f"level_{index}_{bit}"] = f"level_{index}_{bit} = {corner.vdd if state[bit] == '1' else 0.0:g}"
            if index and state[bit] != STATES[index - 1][bit]:
                lines[f"cross_{index}_{bit}"] = f"cross_{index}_{bit} = {(time + 0.4) * NS:.6e}"
    for name, line in (changes or {}).items():
        if line is None:
            del lines[name]
        else:
            lines[name] = line
    return "\n".join(lines.values()), corner


def test_log_is_read():
    delays = measured(*log_of())
    assert len(delays) == sum(a != b for first, second in zip(STATES, STATES[1:]) for a, b in zip(first, second))
    assert all(delay == pytest.approx(0.4) for delay in delays.values())


@pytest.mark.parametrize("changes, message", [
    ({"cross_1_0": None}, r"no edge of Q\[0\] after edge 1"),
    ({"level_3_1": None}, r"no level of Q\[1\] after edge 3"),
    ({"level_2_2": "level_2_2 = 0.7"}, r"Q\[2\] is 0.700 V after edge 2"),
    ({"cross_9_3": "cross_9_3 = failed"}, "unreadable measurement"),
])
def test_garbled_log_fails(changes, message):
    with pytest.raises(RowError, match=message):
        measured(*log_of(changes))
