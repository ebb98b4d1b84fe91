import copy
import json
import math
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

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
    "unwritten_kind": (assign(["kind"], "latch"), "no latch model yet"),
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
