import copy
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from characterise import liberty, verilog
from characterise.liberty import LibertyError
import cell_results
from test_liberty import LIBRARY, case, library_of, write

CASES = Path(__file__).resolve().parent / "cases"
BENCH = CASES / "late_data_bench.v"
CLOCK_TIME = 10.0


def timing_of(path):
    return verilog.ff_timing(liberty.read(path).one("cell", "CP3L_X1"))


def edited(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in the written library"
    path.write_text(text.replace(old, new, 1))
    return path


def without_group(path, opening, inner=None):
    """The library with a group taken out: the first whose head holds opening and, if given, whose first lines hold inner."""
    lines = path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if opening in line
              and (inner is None or any(inner in later for later in lines[index:index + 4]))]
    assert starts, f"no group {opening!r} in the written library"
    start = starts[0]
    depth, end = 0, start
    for end in range(start, len(lines)):
        depth += lines[end].count("{") - lines[end].count("}")
        if depth == 0:
            break
    path.write_text("\n".join(lines[:start] + lines[end + 1:]) + "\n")
    return path


# model text

def test_model(tmp_path):
    [path] = verilog.write(write(tmp_path), tmp_path / "verilog")
    assert path.name == "CP3L_X1.v"
    lines = path.read_text().splitlines()
    assert "generated" in lines[0] and "python -m characterise" in lines[0] and f"{LIBRARY}.lib" in lines[0]
    assert lines[1] == "`timescale 1ns / 1ps"
    assert "module CP3L_X1 (Q, CLK, D);" in lines
    text = "\n".join(lines)
    assert re.search(r"always @\(posedge delayed_CLK\)\s+Q <= delayed_D;", text)
    assert "$setuphold(posedge CLK, D, -0.06, 0.29, notifier, , , delayed_CLK, delayed_D);" in text


def test_delays_at_grid_point(tmp_path):
    result = case()
    timing = timing_of(write(tmp_path, result))
    row = [round(value * 1e9, 6) for value in result["axes"]["slew_s"]].index(verilog.CLOCK_SLEW)
    column = [round(value * 1e12, 6) for value in result["axes"]["load_f"]].index(verilog.LOAD)
    assert timing.rise == pytest.approx(result["clk_to_q"]["cell_rise"][row][column] * 1e9, rel=1e-6)
    assert timing.fall == pytest.approx(result["clk_to_q"]["cell_fall"][row][column] * 1e9, rel=1e-6)


def test_grid_point_off_axis(tmp_path):
    result = case()
    result["axes"]["slew_s"][2] = 1e-10
    with pytest.raises(LibertyError, match="CLK slew 0.0966 is not a point of its axis"):
        timing_of(write(tmp_path, result))


# worst setup and hold, with the greater value in the first and in the second table

def constant(value):
    return [[value, value], [value, value]]


@pytest.mark.parametrize("kind, first, second, expected", [
    ("setup", -0.05e-9, -0.07e-9, -0.05),
    ("setup", -0.07e-9, -0.05e-9, -0.05),
    ("hold", 0.31e-9, 0.30e-9, 0.31),
    ("hold", 0.30e-9, 0.31e-9, 0.31),
])
def test_worst_between_tables(tmp_path, kind, first, second, expected):
    result = case()
    result[f"{kind}_s"] = {"rise": constant(first), "fall": constant(second)}
    assert getattr(timing_of(write(tmp_path, result)), kind) == pytest.approx(expected)


@pytest.mark.parametrize("kind, low, high", [("setup", -0.12e-9, -0.04e-9), ("hold", 0.25e-9, 0.33e-9)])
@pytest.mark.parametrize("position", [(0, 0), (1, 1)])
def test_worst_within_table(tmp_path, kind, low, high, position):
    result = case()
    table = constant(low)
    table[position[0]][position[1]] = high
    result[f"{kind}_s"] = {"rise": table, "fall": constant(low)}
    assert getattr(timing_of(write(tmp_path, result)), kind) == pytest.approx(high * 1e9)


def test_empty_window(tmp_path):
    result = case()
    result["setup_s"] = {"rise": constant(-0.30e-9), "fall": constant(-0.30e-9)}
    with pytest.raises(LibertyError, match="leave no window"):
        timing_of(write(tmp_path, result))


# rejected libraries

def test_garbled_line(tmp_path):
    path = edited(write(tmp_path), "delay_model : table_lookup;", "delay_model table_lookup")
    with pytest.raises(LibertyError, match=r":3: unparsed line: delay_model table_lookup"):
        verilog.write(path, tmp_path / "verilog")


def test_garbled_value(tmp_path):
    path = edited(write(tmp_path), '"0.20858, 0.21758,', '"0.20858, 0.21758x,')
    with pytest.raises(LibertyError, match="values holds a value that is no number"):
        verilog.write(path, tmp_path / "verilog")


def test_short_values(tmp_path):
    path = edited(write(tmp_path), '"0.20858, 0.21758,', '"0.21758,')
    with pytest.raises(LibertyError, match="another shape than its index"):
        verilog.write(path, tmp_path / "verilog")


def test_unclosed_group(tmp_path):
    path = write(tmp_path)
    path.write_text(path.read_text().rstrip().removesuffix("}") + "\n")
    with pytest.raises(LibertyError, match="ends inside library"):
        verilog.write(path, tmp_path / "verilog")


@pytest.mark.parametrize("opening, inner, message", [
    ("cell_fall (", None, "has no cell_fall"),
    ("timing () {", "timing_type : hold_rising;", "no hold_rising timing groups related to CLK"),
    ("ff (IQ, IQN) {", None, "has no ff, ff_bank or latch group and is no pulse generator"),
])
def test_missing_group(tmp_path, opening, inner, message):
    path = without_group(write(tmp_path), opening, inner)
    with pytest.raises(LibertyError, match=message):
        verilog.write(path, tmp_path / "verilog")
    assert not (tmp_path / "verilog" / "CP3L_X1.v").exists()


def test_missing_library(tmp_path):
    with pytest.raises(LibertyError, match="is missing"):
        verilog.write(tmp_path / f"{LIBRARY}.lib", tmp_path / "verilog")


# simulation

def simulate(folder, model, data_time):
    """Q after the second CLK edge, which comes at CLOCK_TIME, and the time of each Q change."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    program = folder / "bench.vvp"
    parameters = [f"-Plate_data_bench.CLOCK_TIME={CLOCK_TIME}", f"-Plate_data_bench.DATA_TIME={data_time}"]
    compiled = subprocess.run(["iverilog", "-gspecify", *parameters, "-o", str(program), str(model), str(BENCH)],
                              capture_output=True, text=True, timeout=60)
    if compiled.returncode != 0:
        pytest.fail(f"iverilog failed: {compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=60)
    if ran.returncode != 0:
        pytest.fail(f"vvp failed: {ran.stdout}{ran.stderr}")
    changes = [(value, float(time)) for value, time in re.findall(r"^q (\S) (\S+)$", ran.stdout, re.M)]
    if not changes:
        pytest.fail(f"the bench printed no Q: {ran.stdout}")
    return changes


@pytest.fixture
def model(tmp_path):
    [path] = verilog.write(write(tmp_path), tmp_path / "verilog")
    return path


def test_settled_data(tmp_path, model):
    timing = timing_of(tmp_path / f"{LIBRARY}.lib")
    changes = simulate(tmp_path, model, CLOCK_TIME - 1)
    assert changes[-1][0] == "1"
    assert changes[-1][1] == pytest.approx(CLOCK_TIME + timing.rise, abs=0.0011)


def test_data_after_hold(tmp_path, model):
    timing = timing_of(tmp_path / f"{LIBRARY}.lib")
    changes = simulate(tmp_path, model, CLOCK_TIME + timing.hold + 0.5)
    assert changes[-1][0] == "0"


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="Icarus Verilog 13 runs no timing checks and drives delayed_CLK and delayed_D of "
                          "$setuphold as plain copies of CLK and D, so D after CLK is never sampled")
def test_data_inside_negative_setup(tmp_path, model):
    timing = timing_of(tmp_path / f"{LIBRARY}.lib")
    assert timing.setup < 0
    changes = simulate(tmp_path, model, CLOCK_TIME - timing.setup / 2)
    assert changes[-1][0] == "1", f"Q stayed {changes[-1][0]} with D {-timing.setup / 2:.3g} ns after CLK"


# latch, bank and generator models

def run_bench(folder, model, bench, parameters):
    """The lines that a bench in tests/cases prints, with the model under test."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    program = folder / f"{bench}.vvp"
    options = [f"-P{bench}.{name}={value}" for name, value in parameters.items()]
    compiled = subprocess.run(["iverilog", "-gspecify", *options, "-o", str(program), str(model), str(CASES / f"{bench}.v")],
                              capture_output=True, text=True, timeout=60)
    if compiled.returncode != 0:
        pytest.fail(f"iverilog failed: {compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=60)
    if ran.returncode != 0:
        pytest.fail(f"vvp failed: {ran.stdout}{ran.stderr}")
    return [(name, value, float(time)) for name, value, time in re.findall(r"^(\w+) (\S+) (\S+)$", ran.stdout, re.M)]


def model_of(folder, result):
    path = library_of(folder, result)
    written = verilog.write(path, folder / "verilog")
    return path, {model.stem: model for model in written}


def test_latch_model(tmp_path):
    path, models = model_of(tmp_path, cell_results.latch())
    text = models["CSP3L_X1"].read_text()
    assert "module CSP3L_X1 (Q, D, P, PN);" in text
    assert "$setuphold(negedge P, D, 0.202, -0.044, notifier, , , delayed_P, delayed_D);" in text
    assert "$width(posedge P, 0.074, 0, notifier);" in text
    timing = verilog.latch_timing(liberty.read(path).one("cell", "CSP3L_X1"))
    assert f"(posedge P => (Q : D)) = ({liberty.number(timing.enable_rise)}, {liberty.number(timing.enable_fall)});" in text
    assert f"(D => Q) = ({liberty.number(timing.data_rise)}, {liberty.number(timing.data_fall)});" in text


def test_latch_is_transparent_while_open(tmp_path):
    path, models = model_of(tmp_path, cell_results.latch())
    timing = verilog.latch_timing(liberty.read(path).one("cell", "CSP3L_X1"))
    changes = run_bench(tmp_path, models["CSP3L_X1"], "latch_bench", {"OPEN_TIME": 10.0, "DATA_TIME": 11.0})
    assert changes[-1][:2] == ("q", "1")
    assert changes[-1][2] == pytest.approx(11.0 + timing.data_rise, abs=0.0011)


def test_latch_holds_after_close(tmp_path):
    _, models = model_of(tmp_path, cell_results.latch())
    changes = run_bench(tmp_path, models["CSP3L_X1"], "latch_bench", {"OPEN_TIME": 10.0, "DATA_TIME": 13.0})
    assert changes[-1][:2] == ("q", "0")


@pytest.mark.parametrize("kind, first, second, expected", [
    ("setup", 0.05e-9, 0.07e-9, 0.07),
    ("setup", 0.07e-9, 0.05e-9, 0.07),
    ("hold", -0.03e-9, -0.02e-9, -0.02),
    ("hold", -0.02e-9, -0.03e-9, -0.02),
])
def test_latch_worst_between_tables(tmp_path, kind, first, second, expected):
    result = cell_results.latch()
    result[f"{kind}_s"] = {"rise": constant(first), "fall": constant(second)}
    timing = verilog.latch_timing(liberty.read(library_of(tmp_path, result)).one("cell", "CSP3L_X1"))
    assert getattr(timing, kind) == pytest.approx(expected)


def test_latch_empty_window(tmp_path):
    result = cell_results.latch()
    result["hold_s"] = {"rise": constant(-0.21e-9), "fall": constant(-0.21e-9)}
    with pytest.raises(LibertyError, match="leave no window"):
        verilog.latch_timing(liberty.read(library_of(tmp_path, result)).one("cell", "CSP3L_X1"))


def test_latch_missing_width(tmp_path):
    path = without_group(library_of(tmp_path, cell_results.latch()), "timing () {", "timing_type : min_pulse_width;")
    with pytest.raises(LibertyError, match="no min_pulse_width timing groups related to P"):
        verilog.write(path, tmp_path / "verilog")


def test_bank_model(tmp_path):
    result = cell_results.bank()
    path, models = model_of(tmp_path, result)
    text = models["CSP3L_B4_X1"].read_text()
    assert "module CSP3L_B4_X1 (Q, CLK, D);" in text and "output [3:0] Q;" in text and "input [3:0] D;" in text
    _, _, bits = verilog.bank_timing(liberty.read(path).one("cell", "CSP3L_B4_X1"))
    bank = text[:text.index("endmodule")]
    # Icarus Verilog gives a path on the Q bus the edge of its lowest bit, so the bank itself has none
    assert "specify" not in bank
    for bit, found in enumerate(bits):
        timing = found.timing
        others = [other for other in range(4) if other != bit]
        assert (timing.output, timing.data) == (f"Q[{bit}]", f"D[{bit}]")
        assert found.others == tuple(f"Q[{other}]" for other in others)
        ports = "".join(f", .Q_{other}(Q[{other}])" for other in others)
        assert f"CSP3L_B4_X1_bit{bit} bit{bit} (.Q(Q[{bit}]), .CLK(CLK), .D(D[{bit}]){ports});" in bank
        module = text[text.index(f"module CSP3L_B4_X1_bit{bit} "):]
        module = module[:module.index("endmodule")]
        assert f"module CSP3L_B4_X1_bit{bit} (Q, CLK, D, {', '.join(f'Q_{other}' for other in others)});" in module
        assert f"(posedge CLK => (Q : D)) = ({liberty.number(timing.rise)}, {liberty.number(timing.fall)});" in module
        condition = " && ".join(f"!Q_{other}" for other in others)
        assert (f"if ({condition}) (posedge CLK => (Q : D)) = ({liberty.number(timing.rise)}, "
                f"{liberty.number(found.fall_alone)});") in module
        assert f"$setuphold(posedge CLK, D, {liberty.number(timing.setup)}, {liberty.number(timing.hold)}, notifier" in module
        assert found.fall_alone == pytest.approx(timing.fall - 0.040)
    # each bit keeps its own worst, one picosecond apart
    assert [round(found.timing.hold - bits[0].timing.hold, 6) for found in bits] == [0.0, 0.001, 0.002, 0.003]
    assert [round(found.timing.rise - bits[0].timing.rise, 6) for found in bits] == [0.0, 0.001, 0.002, 0.003]


def test_bank_bits_store_their_own_data(tmp_path):
    path, models = model_of(tmp_path, cell_results.bank())
    _, _, bits = verilog.bank_timing(liberty.read(path).one("cell", "CSP3L_B4_X1"))
    changes = run_bench(tmp_path, models["CSP3L_B4_X1"], "bank_bench", {"CLOCK_TIME": 10.0})
    finals = [value for _, value, _ in changes]
    assert "0101" in finals
    assert finals[-1] == "0011"
    # bits 0 and 2 rise at the second edge, each after its own clk-Q
    second = [(value, time) for _, value, time in changes if 10.0 < time < 20.0]
    assert second == [("0001", pytest.approx(10.0 + bits[0].timing.rise, abs=0.0011)),
                      ("0101", pytest.approx(10.0 + bits[2].timing.rise, abs=0.0011))]


# Q after each edge of tests/cases/bank_fall_bench.v, bit 3 first
FALL_STATES = ["0000", "0110", "0100", "1000", "0001", "1010", "0101", "0000"]


def bank_edges(bits, clock_time, states=FALL_STATES):
    """Each bit's Q edge after the first clock edge, at the delay of the Liberty arc that the state before it selects."""
    found = []
    for index in range(1, len(states)):
        before, after = states[index - 1][::-1], states[index][::-1]
        edge = (index + 0.5) * clock_time
        for bit, timing in enumerate(bits):
            if before[bit] == after[bit]:
                continue
            if after[bit] == "1":
                delay = timing.timing.rise
            elif all(before[other] == "0" for other in range(len(bits)) if other != bit):
                delay = timing.fall_alone
            else:
                delay = timing.timing.fall
            found.append((f"q{bit}", after[bit], edge + delay))
    return sorted(found, key=lambda change: (change[2], change[0]))


def test_bank_edges_pick_the_arc_by_state():
    timing = verilog.Timing("Q", "CLK", "D", 0.45, 0.39, -0.1, 0.8)
    bits = [verilog.BitTiming(timing, 0.34, ()) for _ in range(4)]
    edges = bank_edges(bits, 10.0, ["0000", "0011", "0010", "0000"])
    # both rise, bit 0 falls beside bit 1 at 1, then bit 1 falls with the others at 0
    assert edges == [("q0", "1", pytest.approx(15.45)), ("q1", "1", pytest.approx(15.45)),
                     ("q0", "0", pytest.approx(25.39)), ("q1", "0", pytest.approx(35.34))]


def check_bank_falls(folder, model, bits):
    changes = run_bench(folder, model, "bank_fall_bench", {"CLOCK_TIME": CLOCK_TIME})
    later = sorted([change for change in changes if change[2] > CLOCK_TIME], key=lambda change: (change[2], change[0]))
    expected = bank_edges(bits, CLOCK_TIME)
    assert [(name, value) for name, value, _ in later] == [(name, value) for name, value, _ in expected]
    wrong = [(name, value, time, want) for (name, value, time), (_, _, want) in zip(later, expected) if abs(time - want) > 0.0011]
    assert not wrong, f"Q edges away from their Liberty delay, as (bit, value, time, Liberty time): {wrong}"


def test_bank_bits_fall_at_their_own_delay(tmp_path):
    path, models = model_of(tmp_path, cell_results.bank())
    _, _, bits = verilog.bank_timing(liberty.read(path).one("cell", "CSP3L_B4_X1"))
    check_bank_falls(tmp_path, models["CSP3L_B4_X1"], bits)


def test_committed_bank_falls_at_its_liberty_delay(tmp_path):
    root = Path(__file__).resolve().parent.parent
    [path] = sorted((root / "lib" / "tt").glob("*.lib"))
    _, _, bits = verilog.bank_timing(liberty.read(path).one("cell", "CSP3L_B4_X1"))
    check_bank_falls(tmp_path, root / "verilog" / "CSP3L_B4_X1.v", bits)


def test_bank_without_alone_arc(tmp_path):
    path = library_of(tmp_path, cell_results.bank())
    lines = path.read_text().splitlines()
    when = lines.index('          when : "!Q[0]&!Q[1]&!Q[3]";')
    start = max(index for index in range(when) if lines[index].strip() == "timing () {")
    end = next(index for index in range(when, len(lines)) if lines[index] == lines[start].replace("timing () {", "}"))
    path.write_text("\n".join(lines[:start] + lines[end + 1:]) + "\n")
    with pytest.raises(LibertyError, match=r"Q\[2\]: 1 rising_edge arcs without a when and 0 with one"):
        verilog.write(path, tmp_path / "verilog")


@pytest.mark.parametrize("when, message", [("!Q[0]&!Q[1]", "not every other output at 0"),
                                           ("!Q[0]&!Q[1]&Q[3]", "not every other output at 0"),
                                           ("!Q[0]&!Q[1]&!Q[2]", "not every other output at 0"),
                                           ("!Q[0]&!Q[0]&!Q[1]", "not every other output at 0")])
def test_bank_alone_arc_of_another_case(tmp_path, when, message):
    path = edited(library_of(tmp_path, cell_results.bank()), 'when : "!Q[0]&!Q[1]&!Q[3]";', f'when : "{when}";')
    with pytest.raises(LibertyError, match=message):
        verilog.write(path, tmp_path / "verilog")


def test_bank_missing_bit(tmp_path):
    path = without_group(library_of(tmp_path, cell_results.bank()), "pin (D[2]) {")
    with pytest.raises(LibertyError, match=r"has no pin D\[2\]"):
        verilog.write(path, tmp_path / "verilog")


def test_pulse_model(tmp_path):
    result = cell_results.generator()
    path, models = model_of(tmp_path, result)
    timing = verilog.pulse_timing(liberty.read(path).one("cell", "CSP3L_PG_X1"))
    row = [round(value * 1e9, 6) for value in result["axes"]["slew_s"]].index(verilog.CLOCK_SLEW)
    assert timing.start["P"] == pytest.approx(result["pulse"]["P"]["cell_rise"][row][-1] * 1e9, rel=1e-5)
    assert timing.end["P"] == pytest.approx(result["pulse"]["P"]["cell_fall"][row][-1] * 1e9, rel=1e-5)
    assert timing.start["PN"] == pytest.approx(result["pulse"]["PN"]["cell_fall"][row][-1] * 1e9, rel=1e-5)
    assert timing.end["PN"] == pytest.approx(result["pulse"]["PN"]["cell_rise"][row][-1] * 1e9, rel=1e-5)
    changes = run_bench(tmp_path, models["CSP3L_PG_X1"], "pulse_bench", {"CLOCK_TIME": 10.0})
    edges = [(name, value, time) for name, value, time in changes if time >= 10.0]
    assert edges == [("pn", "0", pytest.approx(10.0 + timing.start["PN"], abs=0.0011)),
                     ("p", "1", pytest.approx(10.0 + timing.start["P"], abs=0.0011)),
                     ("pn", "1", pytest.approx(10.0 + timing.end["PN"], abs=0.0011)),
                     ("p", "0", pytest.approx(10.0 + timing.end["P"], abs=0.0011))]


def test_pulse_end_before_start(tmp_path):
    result = cell_results.generator()
    result["pulse"]["P"]["cell_fall"] = copy.deepcopy(result["pulse"]["P"]["cell_rise"])
    result["pulse"]["P"]["cell_fall"][2][6] -= 1e-12
    with pytest.raises(LibertyError, match="P ends at"):
        verilog.write(library_of(tmp_path, result), tmp_path / "verilog")


def test_pulse_missing_arc(tmp_path):
    path = without_group(library_of(tmp_path, cell_results.generator()), "timing () {", "timing_type : rising_edge;")
    with pytest.raises(LibertyError, match="has no rising_edge timing groups related to CLK"):
        verilog.write(path, tmp_path / "verilog")


def test_pulse_missing_output(tmp_path):
    path = without_group(library_of(tmp_path, cell_results.generator()), "pin (PN) {")
    with pytest.raises(LibertyError, match="is no pulse generator"):
        verilog.write(path, tmp_path / "verilog")
