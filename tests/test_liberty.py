import copy
import json
import math
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

import cell_results
from characterise import liberty
from characterise.liberty import LibertyError

CASES = Path(__file__).resolve().parent / "cases"
LIBRARY = "ppl_sg13g2_typ_1p20V_25C"


def case():
    return json.loads((CASES / "results_cp3l_x1_tt.json").read_text())


def write(folder, result=None):
    result = result or case()
    return liberty.write([result], result["corner"], folder / f"{LIBRARY}.lib")


def run(command, folder, timeout=120):
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not on PATH")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    return done.returncode, done.stdout + done.stderr


def cell_of(path):
    return liberty.read(path).one("cell", "CP3L_X1")


def pin(cell, name):
    return cell.one("pin", name)


# written library

def test_header(tmp_path):
    path = write(tmp_path)
    first = path.read_text().splitlines()[0]
    assert "generated" in first and "python -m characterise" in first
    top = liberty.read(path)
    assert top.arguments == [LIBRARY]
    expected = {
        "time_unit": "1ns", "current_unit": "1uA", "leakage_power_unit": "1pW", "pulling_resistance_unit": "1kohm",
        "input_threshold_pct_rise": "50", "input_threshold_pct_fall": "50",
        "output_threshold_pct_rise": "50", "output_threshold_pct_fall": "50",
        "slew_lower_threshold_pct_rise": "20", "slew_upper_threshold_pct_rise": "80",
        "slew_lower_threshold_pct_fall": "20", "slew_upper_threshold_pct_fall": "80",
        "slew_derate_from_library": "1", "default_operating_conditions": LIBRARY,
    }
    assert {name: top.attributes[name] for name in expected} == expected
    assert ("capacitive_load_unit", ["1", "pf"]) in top.complex
    conditions = top.one("operating_conditions", LIBRARY)
    assert conditions.attributes == {"process": "1", "temperature": "25", "voltage": "1.2"}


def test_axes_and_limits(tmp_path):
    cell = cell_of(write(tmp_path))
    delay = pin(cell, "Q").timing("CLK", "rising_edge").table("cell_rise")
    slews, loads = delay.indexes
    assert len(slews) == 7 and slews[0] == 0.0186 and slews[-1] == 0.3
    assert len(loads) == 7 and loads[0] == 0.001 and loads[-1] == 0.04
    assert pin(cell, "CLK").attribute("max_transition") == "0.3"
    assert pin(cell, "Q").attribute("max_capacitance") == "0.04"


def test_ff_group(tmp_path):
    cell = cell_of(write(tmp_path))
    ff = cell.one("ff")
    assert ff.arguments == ["IQ", "IQN"]
    assert ff.attributes == {"next_state": "D", "clocked_on": "CLK"}
    assert pin(cell, "Q").attribute("function") == "IQ"
    assert pin(cell, "CLK").attribute("clock") == "true"
    assert [group.arguments for group in cell.find("pg_pin")] == [["VDD"], ["VSS"]]
    assert cell.attribute("cell_footprint") == "cp3l"
    assert cell.attribute("area") == "56.2464"


def tables(group, found):
    for child in group.groups:
        if any(name == "values" for name, _ in child.complex):
            found.append((child.arguments[0], group.table(child.kind)))
        tables(child, found)
    return found


def test_table_shapes(tmp_path):
    found = tables(cell_of(write(tmp_path)), [])
    shapes = {}
    for template, table in found:
        shape = [len(table.indexes[0])] + ([len(table.values)] if len(table.indexes) == 1 else
                                          [len(table.values), len(table.values[0]), len(table.indexes[1])])
        shapes.setdefault(template, []).append(shape)
    assert shapes == {
        "slew_by_load_7x7": [[7, 7, 7, 7]] * 4,
        "power_slew_by_load_7x7": [[7, 7, 7, 7]] * 2,
        "clock_slew_1": [[1, 1]] * 2,
        "power_slew_7": [[7, 7]] * 10,
        "data_slew_by_clock_slew_2x2": [[2, 2, 2, 2]] * 4,
    }


def test_values_in_kit_units(tmp_path):
    result = case()
    cell = cell_of(write(tmp_path, result))
    q = pin(cell, "Q")
    assert q.timing("CLK", "rising_edge").table("fall_transition").values[6][6] == pytest.approx(0.164)
    assert q.one("internal_power").table("rise_power").values[0][0] == pytest.approx(0.020206)
    setup = pin(cell, "D").timing("CLK", "setup_rising").table("fall_constraint")
    assert setup.values == [[-0.11, -0.095], [-0.085, -0.06]]
    width = pin(cell, "CLK").timing("CLK", "min_pulse_width")
    assert width.table("rise_constraint").values == [0.21]
    assert width.table("fall_constraint").values == [0.1]
    clock = pin(cell, "CLK")
    assert clock.attribute("rise_capacitance") == "0.0024"
    assert clock.attribute("capacitance") == "0.0023"
    leakage = result["leakage_w"]
    assert float(cell.attribute("cell_leakage_power")) == pytest.approx(sum(leakage.values()) / len(leakage) * 1e12)
    states = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.find("leakage_power")}
    assert states == {when: pytest.approx(value * 1e12) for when, value in leakage.items()}


def test_clock_power_mean(tmp_path):
    result = case()
    clock = pin(cell_of(write(tmp_path, result)), "CLK")
    groups = clock.find("internal_power")
    assert [group.attributes.get("when") for group in groups] == ["!D&!Q", "D&Q", None]
    for edge in ("rise", "fall"):
        energies = [group[edge] for group in result["input_energy_j"]["CLK"]]
        mean = [sum(values) / len(values) * 1e12 for values in zip(*energies)]
        assert groups[2].table(f"{edge}_power").values == pytest.approx(mean, rel=1e-5)


def test_corner_object(tmp_path):
    result = case()
    corner = SimpleNamespace(**result["corner"])
    assert liberty.library([result], corner) == liberty.library([result], result["corner"])


def test_deterministic():
    result = case()
    first = liberty.library([result], result["corner"])
    second = liberty.library([copy.deepcopy(result)], copy.deepcopy(result["corner"]))
    assert first.encode() == second.encode()


# tools

def test_opensta_reads(tmp_path):
    path = write(tmp_path)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell {LIBRARY}/CP3L_X1\n")
    status, output = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], tmp_path)
    assert status == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert "Cell CP3L_X1" in output and "setup" in output and "hold" in output, output


def test_yosys_reads(tmp_path):
    path = write(tmp_path)
    status, output = run(["yosys", "-p", f"read_liberty -lib {path}"], tmp_path)
    assert status == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output


def test_yosys_maps_register(tmp_path):
    path = write(tmp_path)
    script = f"read_verilog {CASES / 'register.v'}; synth -top register; dfflibmap -liberty {path}; stat"
    status, output = run(["yosys", "-p", script], tmp_path)
    assert status == 0, output
    assert "CP3L_X1 (noninv, pins=3, area=56.25) is a direct match for cell type $_DFF_P_" in output, output


# rejected results

def remove(keys):
    def change(result):
        node = result
        for key in keys[:-1]:
            node = node[key]
        del node[keys[-1]]
    return change


def assign(keys, value):
    def change(result):
        node = result
        for key in keys[:-1]:
            node = node[key]
        node[keys[-1]] = value
    return change


def shorten(keys):
    def change(result):
        node = result
        for key in keys:
            node = node[key]
        node.pop()
    return change


REJECTED = {
    "missing_table": (remove(["clk_to_q", "cell_fall"]), "no clk_to_q.cell_fall"),
    "missing_limit": (remove(["limits", "Q_max_capacitance_f"]), "no limits.Q_max_capacitance_f"),
    "missing_kind": (remove(["kind"]), "no kind"),
    "missing_when": (remove(["input_energy_j", "D", 1, "when"]), r"no input_energy_j.D\[1\].when"),
    "short_table": (shorten(["setup_s", "rise"]), "setup_s.rise has 1 rows, the data_slew_s axis 2"),
    "short_row": (shorten(["clk_to_q", "cell_rise", 3]), r"clk_to_q.cell_rise\[3\] has 6 values, the load_f axis 7"),
    "short_width": (shorten(["min_pulse_width_s", "high"]), "min_pulse_width_s.high has 0 values, the pulse_slew_s axis 1"),
    "short_energy": (shorten(["input_energy_j", "CLK", 0, "fall"]), r"input_energy_j.CLK\[0\].fall has 6 values"),
    "nan_energy": (assign(["q_energy_j", "rise", 2, 2], math.nan), r"q_energy_j.rise\[2\]\[2\] is nan, not a finite"),
    "infinite_leakage": (assign(["leakage_w", "CLK&D&Q"], math.inf), "leakage_w.CLK&D&Q is inf"),
    "text_value": (assign(["hold_s", "fall", 0, 1], "0.27n"), r"hold_s.fall\[0\]\[1\] is '0.27n', not a number"),
    "unknown_kind": (assign(["kind"], "mux"), "unknown cell kind 'mux'"),
    "ff_pins_as_latch": (assign(["kind"], "latch"), "do not fit the latch model"),
    "ff_pins_as_bank": (assign(["kind"], "ff_bank"), "do not fit the ff_bank model"),
    "ff_pins_as_generator": (assign(["kind"], "generator"), "do not fit the generator model"),
    "other_pins": (assign(["pins", "QN"], "output"), "do not fit the ff model"),
    "when_unknown_pin": (assign(["input_energy_j", "CLK", 0, "when"], "!D&!X"), "names X, not a pin"),
    "when_garbled": (assign(["input_energy_j", "CLK", 0, "when"], "!D &"), "no product of pins"),
    "slew_axis_past_limit": (assign(["axes", "slew_s", 6], 3.01e-10), "slew axis ends at 0.301 ns, not at the CLK max_transition of 0.3 ns"),
    "slew_axis_short_of_limit": (assign(["limits", "CLK_max_transition_s"], 3.01e-10), "slew axis ends at 0.3 ns"),
    "load_axis_past_limit": (assign(["axes", "load_f", 6], 4.1e-14), "load axis ends at 0.041 pF"),
    "falling_axis": (assign(["axes", "load_f", 1], 5e-16), "axes.load_f is not positive and rising"),
    "other_corner": (assign(["corner", "name"], "ss"), "measured at corner 'ss'"),
}


@pytest.mark.parametrize("name", sorted(REJECTED))
def test_rejected(name):
    change, message = REJECTED[name]
    result = case()
    corner = copy.deepcopy(result["corner"])
    change(result)
    with pytest.raises(LibertyError, match=message):
        liberty.library([result], corner)


def test_rejected_corner_name():
    result = case()
    corner = dict(result["corner"], library="ppl_sg13g2_typ_1p08V_25C")
    with pytest.raises(LibertyError, match="its process, vdd and temp give 'ppl_sg13g2_typ_1p20V_25C'"):
        liberty.library([result], corner)


def test_rejected_twice():
    result = case()
    with pytest.raises(LibertyError, match="CP3L_X1 is given twice"):
        liberty.library([result, copy.deepcopy(result)], result["corner"])


# latch, generator and bank

def library_of(folder, *results):
    corner = results[0]["corner"]
    return liberty.write(list(results), corner, folder / f"{LIBRARY}.lib")


def every_cell(folder):
    return library_of(folder, case(), cell_results.latch(), cell_results.generator(), cell_results.bank())


def test_opensta_reads_every_model(tmp_path):
    path = every_cell(tmp_path)
    script = tmp_path / "read.tcl"
    cells = ("CP3L_X1", "CSP3L_X1", "CSP3L_PG_X1", "CSP3L_B4_X1")
    script.write_text(f"read_liberty {path}\n" + "".join(f"report_lib_cell {LIBRARY}/{cell}\n" for cell in cells))
    status, output = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], tmp_path)
    assert status == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert "Latch En to Q" in output and "Latch D to Q" in output, output
    # each bit of the bank has a second arc for its fall with the other bits at 0
    assert output.count("Reg Clk to Q") == 1 + 2 + 8, output
    assert "when (!Q[0]*!Q[1])*!Q[2]" in output, output


def test_opensta_takes_both_bank_falls(tmp_path):
    """The fall with the other bits at 0 for the earliest arrival, the fall of all four for the latest."""
    path = library_of(tmp_path, cell_results.bank())
    (tmp_path / "top.v").write_text("module top (CLK, D, Q);\n    input CLK;\n    input [3:0] D;\n    output [3:0] Q;\n"
                                    "    CSP3L_B4_X1 bank (.CLK(CLK), .D(D), .Q(Q));\nendmodule\n")
    script = tmp_path / "paths.tcl"
    script.write_text(f"read_liberty {path}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
                      "create_clock -name clock -period 10 [get_ports CLK]\nset_load 0.0234 [get_ports Q]\n"
                      "set_input_transition 0.0966 [get_ports CLK]\n"
                      "foreach kind {min max} { puts $kind; report_checks -path_delay $kind -fall_to [get_ports Q[2]] "
                      "-format end -digits 5 -unconstrained }\n")
    status, output = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], tmp_path)
    assert status == 0, output
    arrivals = dict(re.findall(r"^(min|max)$.*?^Q\[2\] \(output\)\s+\S+\s+(\S+)", output, re.M | re.S))
    # the case tables of the fall with the other bits at 0 lie 40 ps below those of all four
    assert float(arrivals["max"]) - float(arrivals["min"]) == pytest.approx(0.040, abs=2e-5), output


def test_yosys_reads_every_model(tmp_path):
    path = every_cell(tmp_path)
    status, output = run(["yosys", "-p", f"read_liberty -lib {path}"], tmp_path)
    assert status == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output


def test_register_output_unchanged_beside_new_models(tmp_path):
    alone = liberty.library([case()], case()["corner"])
    together = every_cell(tmp_path).read_text()
    cell = alone[alone.index("  cell (CP3L_X1)"):alone.rindex("}")]
    assert cell in together


def test_latch_group_and_pins(tmp_path):
    cell = liberty.read(library_of(tmp_path, cell_results.latch())).one("cell", "CSP3L_X1")
    group = cell.one("latch")
    assert group.arguments == ["IQ", "IQN"]
    assert group.attributes == {"enable": "P", "data_in": "D"}
    assert pin(cell, "Q").attribute("function") == "IQ"
    assert pin(cell, "P").attribute("clock") == "true"
    assert pin(cell, "Q").timing("P", "rising_edge").attributes["timing_sense"] == "non_unate"
    assert pin(cell, "Q").timing("D", "combinational").attributes["timing_sense"] == "positive_unate"
    assert cell.attribute("cell_footprint") == "csp3l"


def test_latch_values(tmp_path):
    result = cell_results.latch()
    cell = liberty.read(library_of(tmp_path, result)).one("cell", "CSP3L_X1")
    q = pin(cell, "Q")
    assert q.timing("P", "rising_edge").table("cell_rise").values[0][0] == pytest.approx(result["p_to_q"]["cell_rise"][0][0] * 1e9)
    assert q.timing("D", "combinational").table("cell_fall").values[6][6] == pytest.approx(result["d_to_q"]["cell_fall"][6][6] * 1e9)
    d = pin(cell, "D")
    assert d.timing("P", "setup_falling").table("fall_constraint").values == [[0.07, 0.148], [0.144, 0.202]]
    assert d.timing("P", "hold_falling").table("rise_constraint").values == [[-0.044, -0.112], [-0.114, -0.156]]
    high = pin(cell, "P").timing("P", "min_pulse_width")
    assert high.table("rise_constraint").values == [0.074]
    assert not high.find("fall_constraint")
    low = pin(cell, "PN").timing("PN", "min_pulse_width")
    assert low.table("fall_constraint").values == [0.074]
    assert not low.find("rise_constraint")
    assert pin(cell, "PN").attribute("capacitance") == "0.002045"
    assert len(cell.find("leakage_power")) == 6


def test_generator_edges_read_back(tmp_path):
    result = cell_results.generator()
    cell = liberty.read(library_of(tmp_path, result)).one("cell", "CSP3L_PG_X1")
    assert not cell.find("ff") and not cell.find("latch")
    for name, start, end in (("P", "cell_rise", "cell_fall"), ("PN", "cell_fall", "cell_rise")):
        arc = pin(cell, name).timing("CLK", "rising_edge")
        assert arc.table(start).values[0][0] == pytest.approx(result["pulse"][name][start][0][0] * 1e9)
        assert arc.table(end).values[0][0] == pytest.approx(result["pulse"][name][end][0][0] * 1e9)
        assert arc.table(end).values[0][0] > arc.table(start).values[0][0]


def test_generator_limits(tmp_path):
    result = cell_results.generator()
    cell = liberty.read(library_of(tmp_path, result)).one("cell", "CSP3L_PG_X1")
    assert pin(cell, "P").attribute("max_capacitance") == "0.01822"
    assert pin(cell, "PN").attribute("max_capacitance") == "0.018176"
    assert pin(cell, "CLK").attribute("max_transition") == "0.3"
    loads = pin(cell, "PN").timing("CLK", "rising_edge").table("cell_rise").indexes[1]
    assert loads[-1] == 0.018176
    assert pin(cell, "CLK").attribute("clock") == "true"


def test_generator_power(tmp_path):
    cell = liberty.read(library_of(tmp_path, cell_results.generator())).one("cell", "CSP3L_PG_X1")
    pulse = pin(cell, "P").one("internal_power")
    assert pulse.table("rise_power").values[0][0] == pytest.approx(0.016, rel=1e-2)
    assert not pulse.find("fall_power")
    assert not pin(cell, "PN").find("internal_power")
    release = pin(cell, "CLK").one("internal_power")
    assert release.table("fall_power").values == [0.008] * 7
    assert {group.attributes["when"] for group in cell.find("leakage_power")} == {"CLK", "!CLK"}


def test_bank_bus_and_bits(tmp_path):
    result = cell_results.bank()
    top = liberty.read(library_of(tmp_path, result))
    bus = top.one("type", "bus4")
    assert bus.attributes == {"base_type": "array", "data_type": "bit", "bit_width": "4", "bit_from": "3", "bit_to": "0",
                              "downto": "true"}
    cell = top.one("cell", "CSP3L_B4_X1")
    assert cell.one("ff_bank").arguments == ["IQ", "IQN", "4"]
    assert cell.one("ff_bank").attributes == {"next_state": "D", "clocked_on": "CLK"}
    outputs, datas = cell.one("bus", "Q"), cell.one("bus", "D")
    assert outputs.attributes == {"bus_type": "bus4", "direction": "output", "function": "IQ", "max_capacitance": "0.04"}
    assert [group.arguments for group in outputs.find("pin")] == [[f"Q[{bit}]"] for bit in range(4)]
    for bit in range(4):
        plain, _ = bank_arcs(outputs, bit)
        delay = plain.table("cell_rise")
        assert delay.values[0][0] == pytest.approx(result["clk_to_q"][f"Q[{bit}]"]["cell_rise"][0][0] * 1e9)
        setup = datas.one("pin", f"D[{bit}]").timing("CLK", "setup_rising").table("rise_constraint")
        assert setup.values[0][0] == pytest.approx(result["setup_s"][f"D[{bit}]"]["rise"][0][0] * 1e9)
    first = bank_arcs(outputs, 0)[0].table("cell_rise").values[0][0]
    last = bank_arcs(outputs, 3)[0].table("cell_rise").values[0][0]
    assert last - first == pytest.approx(0.003)


def bank_arcs(outputs, bit):
    """The CLK arcs of a bank's bit, the one without a when first."""
    arcs = outputs.one("pin", f"Q[{bit}]").find("timing")
    assert [arc.attributes.get("timing_type") for arc in arcs] == ["rising_edge", "rising_edge"]
    return sorted(arcs, key=lambda arc: "when" in arc.attributes)


def test_bank_fall_with_other_bits_low(tmp_path):
    result = cell_results.bank()
    outputs = liberty.read(library_of(tmp_path, result)).one("cell", "CSP3L_B4_X1").one("bus", "Q")
    for bit in range(4):
        plain, alone = bank_arcs(outputs, bit)
        assert "when" not in plain.attributes
        assert alone.attributes["when"] == "&".join(f"!Q[{other}]" for other in range(4) if other != bit)
        assert not alone.find("cell_rise") and not alone.find("rise_transition")
        fall = result["clk_to_q_others_low"][f"Q[{bit}]"]["cell_fall"]
        assert alone.table("cell_fall").values[2][4] == pytest.approx(fall[2][4] * 1e9)
        # 40 ps sooner than the fall of all four bits
        assert plain.table("cell_fall").values[2][4] - alone.table("cell_fall").values[2][4] == pytest.approx(0.040)


def test_bank_when_names_bits(tmp_path):
    cell = liberty.read(library_of(tmp_path, cell_results.bank())).one("cell", "CSP3L_B4_X1")
    whens = [group.attributes["when"] for group in cell.one("bus", "D").one("pin", "D[2]").find("internal_power")]
    assert whens == ["!CLK&!Q[2]", "!CLK&Q[2]"]
    states = [group.attributes["when"] for group in cell.find("leakage_power")]
    assert "CLK&!D[0]&!Q[0]&!D[1]&!Q[1]&!D[2]&!Q[2]&!D[3]&!Q[3]" in states


def nested(keys, change):
    def apply(result):
        node = result
        for key in keys[:-1]:
            node = node[key]
        change(node, keys[-1])
    return apply


def put(value):
    return lambda node, key: node.__setitem__(key, value)


def drop(node, key):
    del node[key]


def pop(node, key):
    node[key].pop()


MODEL_REJECTED = {
    "latch_missing_arc": (cell_results.latch, nested(["d_to_q", "cell_rise"], drop), "no d_to_q.cell_rise"),
    "latch_missing_width": (cell_results.latch, nested(["min_pulse_width_s", "PN_low"], drop), "no min_pulse_width_s.PN_low"),
    "latch_short_hold": (cell_results.latch, nested(["hold_s", "fall"], pop), "hold_s.fall has 1 rows, the data_slew_s axis 2"),
    "latch_garbled_setup": (cell_results.latch, nested(["setup_s", "rise", 0, 1], put("48p")), r"setup_s.rise\[0\]\[1\] is '48p'"),
    "latch_load_past_limit": (cell_results.latch, nested(["axes", "load_f", 6], put(4.1e-14)), "load axis ends at 0.041 pF"),
    "latch_other_pins": (cell_results.latch, nested(["pins", "PN"], drop), "do not fit the latch model"),
    "latch_when_unknown_pin": (cell_results.latch, nested(["input_energy_j", "P", 0, "when"], put("!D&!CLK")), "names CLK, not a pin"),
    "generator_missing_end": (cell_results.generator, nested(["pulse", "PN", "cell_rise"], drop), "no pulse.PN.cell_rise"),
    "generator_load_past_limit": (cell_results.generator, nested(["axes", "P_load_f", 6], put(1.83e-14)),
                                  "load axis ends at 0.0183 pF, not at the P max_capacitance of 0.01822 pF"),
    "generator_limit_past_load": (cell_results.generator, nested(["limits", "PN_max_capacitance_f"], put(1.83e-14)),
                                  "not at the PN max_capacitance of 0.0183 pF"),
    "generator_slew_past_limit": (cell_results.generator, nested(["axes", "slew_s", 6], put(3.01e-10)), "slew axis ends at 0.301 ns"),
    "generator_missing_limit": (cell_results.generator, nested(["limits", "P_max_capacitance_f"], drop), "no limits.P_max_capacitance_f"),
    "generator_short_release": (cell_results.generator, nested(["release_energy_j"], pop), "release_energy_j has 6 values"),
    "generator_nan_pulse": (cell_results.generator, nested(["pulse_energy_j", 3, 3], put(math.nan)), r"pulse_energy_j\[3\]\[3\] is nan"),
    "bank_missing_bit": (cell_results.bank, nested(["clk_to_q", "Q[3]"], drop), r"no clk_to_q.Q\[3\]"),
    "bank_missing_hold_bit": (cell_results.bank, nested(["hold_s", "D[1]"], drop), r"no hold_s.D\[1\]"),
    "bank_short_setup": (cell_results.bank, nested(["setup_s", "D[2]", "fall"], pop), r"setup_s.D\[2\].fall has 1 rows"),
    "bank_missing_pin": (cell_results.bank, nested(["pins", "D[3]"], drop), "do not fit the ff_bank model"),
    "bank_missing_alone_bit": (cell_results.bank, nested(["clk_to_q_others_low", "Q[2]"], drop), r"no clk_to_q_others_low.Q\[2\]"),
    "bank_short_alone_fall": (cell_results.bank, nested(["clk_to_q_others_low", "Q[1]", "cell_fall"], pop),
                              r"clk_to_q_others_low.Q\[1\].cell_fall has 6 rows"),
    "bank_when_unknown_bit": (cell_results.bank, nested(["input_energy_j", "D[0]", 0, "when"], put("!CLK&!Q[4]")),
                              r"names Q\[4\], not a pin"),
    "bank_when_garbled": (cell_results.bank, nested(["input_energy_j", "D[0]", 0, "when"], put("!CLK&!Q[0")), "no product of pins"),
}


@pytest.mark.parametrize("name", sorted(MODEL_REJECTED))
def test_model_rejected(name):
    make, change, message = MODEL_REJECTED[name]
    result = make()
    corner = copy.deepcopy(result["corner"])
    change(result)
    with pytest.raises(LibertyError, match=message):
        liberty.library([result], corner)
