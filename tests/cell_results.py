import copy
import json
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"
PS, FF = 1e-12, 1e-15
BITS = 4


def register():
    return json.loads((CASES / "results_cp3l_x1_tt.json").read_text())


def shifted(table, step):
    return [[value + step for value in row] for row in table]


def grid(rows, columns, function):
    return [[function(row, column) for column in columns] for row in rows]


def latch():
    base = register()
    axes = base["axes"]
    return {
        "cell": "CSP3L_X1",
        "kind": "latch",
        "corner": base["corner"],
        "area_um2": 20.5632,
        "footprint": "csp3l",
        "pins": {"Q": "output", "D": "input", "P": "input", "PN": "input"},
        "axes": {"slew_s": axes["slew_s"], "load_f": axes["load_f"], "enable_slew_s": axes["clock_slew_s"],
                 "data_slew_s": axes["data_slew_s"], "pulse_slew_s": axes["pulse_slew_s"]},
        "p_to_q": shifted_tables(base["clk_to_q"], -30 * PS),
        "d_to_q": shifted_tables(base["clk_to_q"], -45 * PS),
        "q_energy_j": {"P": base["q_energy_j"], "D": copy.deepcopy(base["q_energy_j"])},
        "setup_s": {"rise": [[48 * PS, 116 * PS], [116 * PS, 160 * PS]], "fall": [[70 * PS, 148 * PS], [144 * PS, 202 * PS]]},
        "hold_s": {"rise": [[-44 * PS, -112 * PS], [-114 * PS, -156 * PS]], "fall": [[-68 * PS, -144 * PS], [-140 * PS, -196 * PS]]},
        "min_pulse_width_s": {"P_high": [74 * PS], "PN_low": [74 * PS]},
        "capacitance_f": {"D": {"rise": 2.47 * FF, "fall": 2.46 * FF}, "P": {"rise": 2.04 * FF, "fall": 2.06 * FF},
                          "PN": {"rise": 2.05 * FF, "fall": 2.04 * FF}},
        "input_energy_j": {"P": [dict(base["input_energy_j"]["CLK"][0], when="!D&!Q"), dict(base["input_energy_j"]["CLK"][1], when="D&Q")],
                           "D": [dict(base["input_energy_j"]["D"][0], when="!P&!Q"), dict(base["input_energy_j"]["D"][1], when="!P&Q")]},
        "leakage_w": {"P&!D&!Q": 2.0e-10, "P&D&Q": 1.45e-10, "!P&D&Q": 1.13e-10, "!P&!D&Q": 1.37e-10, "!P&!D&!Q": 1.72e-10,
                      "!P&D&!Q": 1.47e-10},
        "limits": {"Q_max_capacitance_f": base["limits"]["Q_max_capacitance_f"]},
        "budget": {"trials": 193, "cpu_s": 160.9, "wall_s": 124.3},
    }


def shifted_tables(tables, step):
    return {name: shifted(table, step if name.startswith("cell") else 0.0) for name, table in tables.items()}


def generator():
    base = register()
    slews = base["axes"]["slew_s"]
    loads = base["axes"]["load_f"]
    limits = {"P": 4 * 2.055 * FF + 10 * FF, "PN": 4 * 2.044 * FF + 10 * FF}
    axes = {pin: [load * limit / loads[-1] for load in loads] for pin, limit in limits.items()}

    def tables(pin, start, end):
        first, last = ("cell_rise", "cell_fall") if pin == "P" else ("cell_fall", "cell_rise")
        edge = {first: start, last: end}
        found = {}
        for name in ("cell_rise", "cell_fall"):
            delay = edge[name]
            found[name] = grid(slews, axes[pin], lambda slew, load: delay + 0.5 * slew + 4e3 * load)
            found[name.replace("cell", "").strip("_") + "_transition"] = grid(slews, axes[pin], lambda slew, load: 10 * PS + 0.3 * slew + 5e3 * load)
        return found

    return {
        "cell": "CSP3L_PG_X1",
        "kind": "generator",
        "corner": base["corner"],
        "area_um2": 16.3296,
        "footprint": "csp3l_pg",
        "pins": {"P": "output", "PN": "output", "CLK": "input"},
        "axes": {"slew_s": slews, "P_load_f": axes["P"], "PN_load_f": axes["PN"]},
        "pulse": {"P": tables("P", 44 * PS, 520 * PS), "PN": tables("PN", 25 * PS, 484 * PS)},
        "pulse_energy_j": grid(slews, axes["P"], lambda slew, load: 16 * FF + 1e-6 * slew),
        "release_energy_j": [8 * FF for _ in slews],
        "capacitance_f": {"CLK": {"rise": 3.74 * FF, "fall": 2.43 * FF}},
        "leakage_w": {"!CLK": 1.31e-10, "CLK": 1.12e-10},
        "limits": {"CLK_max_transition_s": base["limits"]["CLK_max_transition_s"], "P_max_capacitance_f": limits["P"],
                   "PN_max_capacitance_f": limits["PN"], "latch_capacitance_f": {"P": 2.055 * FF, "PN": 2.044 * FF},
                   "wire_load_f": 10 * FF, "fanout": 4},
        "budget": {"trials": 50, "cpu_s": 55.8, "wall_s": 32.5},
    }


def bank():
    """The register case as a bank of four, each bit a few picoseconds later than the one before."""
    base = register()
    outputs = [f"Q[{bit}]" for bit in range(BITS)]
    datas = [f"D[{bit}]" for bit in range(BITS)]
    result = {key: base[key] for key in ("corner", "axes", "min_pulse_width_s", "limits")}
    result.update({
        "cell": "CSP3L_B4_X1",
        "kind": "ff_bank",
        "area_um2": 100.8,
        "footprint": "csp3l_b4",
        "pins": {**dict.fromkeys(outputs, "output"), "CLK": "input", **dict.fromkeys(datas, "input")},
        "clk_to_q": {pin: shifted_tables(base["clk_to_q"], bit * PS) for bit, pin in enumerate(outputs)},
        # a bit written alone falls 40 ps sooner than with all four
        "clk_to_q_others_low": {pin: {"cell_fall": shifted(base["clk_to_q"]["cell_fall"], (bit - 40) * PS),
                                      "fall_transition": shifted(base["clk_to_q"]["fall_transition"], -2 * PS)}
                                for bit, pin in enumerate(outputs)},
        "q_energy_j": {pin: copy.deepcopy(base["q_energy_j"]) for pin in outputs},
        "setup_s": {pin: {edge: shifted(table, bit * PS) for edge, table in base["setup_s"].items()} for bit, pin in enumerate(datas)},
        "hold_s": {pin: {edge: shifted(table, bit * PS) for edge, table in base["hold_s"].items()} for bit, pin in enumerate(datas)},
        "capacitance_f": {"CLK": base["capacitance_f"]["CLK"], **{pin: base["capacitance_f"]["D"] for pin in datas}},
        "budget": {"trials": 270, "cpu_s": 400.0, "wall_s": 200.0},
    })
    quiet = "&".join(f"!{data}&!{output}" for output, data in zip(outputs, datas))
    busy = "&".join(f"{data}&{output}" for output, data in zip(outputs, datas))
    clock = base["input_energy_j"]["CLK"]
    result["input_energy_j"] = {"CLK": [dict(clock[0], when=quiet), dict(clock[1], when=busy)]}
    for output, data in zip(outputs, datas):
        groups = base["input_energy_j"]["D"]
        result["input_energy_j"][data] = [dict(groups[0], when=f"!CLK&!{output}"), dict(groups[1], when=f"!CLK&{output}")]
    result["leakage_w"] = {}
    for when, value in base["leakage_w"].items():
        clock_term, data_term, q_term = when.split("&")
        terms = [clock_term]
        for output, data in zip(outputs, datas):
            terms += [data_term.replace("D", data), q_term.replace("Q", output)]
        result["leakage_w"]["&".join(terms)] = 4 * value
    return result
