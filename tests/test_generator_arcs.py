import re

import pytest

from characterise import liberty, spice

CELL = "CSP3L_PG_X1"
CLOCK_SLEW_NS = 0.0966
# the sign-off's own tolerance for a table entry against ngspice
TOLERANCE, FLOOR_NS = 0.05, 0.002
EDGE_NS = 2.0


def built_library(corner):
    return spice.ROOT / "build" / "lib" / corner.name / f"{corner.library}.lib"


def library_pulse(path):
    """Start and end of P and PN from the library, at the CLK slew of the study and the last load of each net."""
    cell = liberty.read(path).one("cell", CELL)
    found, loads = {}, {}
    for pin, start, end in (("P", "cell_rise", "cell_fall"), ("PN", "cell_fall", "cell_rise")):
        arc = cell.one("pin", pin).timing("CLK", "rising_edge")
        for part, kind in (("start", start), ("end", end)):
            table = arc.table(kind)
            row = [round(value, 6) for value in table.indexes[0]].index(CLOCK_SLEW_NS)
            found[pin, part] = table.values[row][-1]
            loads[pin] = table.indexes[1][-1]
    return found, loads


def deck(corner, netlist, loads):
    ramp = CLOCK_SLEW_NS / 0.6
    lines = [f"pulse of {CELL} at {corner.name}", spice.header(corner).rstrip(), f".include {netlist}",
             "vdd vdd 0 {vdd}", f"vclk clk 0 pulse(0 {{vdd}} {EDGE_NS - ramp / 2:g}n {ramp:g}n {ramp:g}n 3n 10n)",
             f"xdut p pn clk vdd 0 {CELL}", f"cp p 0 {loads['P']:g}p", f"cpn pn 0 {loads['PN']:g}p", ".tran 1p 6n"]
    for name, node, edge in (("p_start", "p", "rise"), ("p_end", "p", "fall"), ("pn_start", "pn", "fall"), ("pn_end", "pn", "rise")):
        lines.append(f".meas tran {name} when v({node})={{vdd/2}} {edge}=1")
    return "\n".join(lines + [".end", ""])


def simulated(log):
    found = {}
    for name in ("p_start", "p_end", "pn_start", "pn_end"):
        match = re.findall(rf"^{name}\s*=\s*({spice.NUMBER})", log, re.M)
        if len(match) != 1:
            raise AssertionError(f"ngspice printed no single {name}")
        pin, part = name.upper().split("_")
        found[pin, part.lower()] = float(match[0]) * 1e9 - EDGE_NS
    return found


def close(table, simulation):
    return abs(table - simulation) <= max(TOLERANCE * abs(simulation), FLOOR_NS)


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_generator_arcs_against_ngspice(tmp_path, name):
    corner = spice.corners()[name]
    path, netlist = built_library(corner), spice.ROOT / "build" / "extracted" / f"{CELL}.spice"
    for needed in (path, netlist):
        if not needed.is_file():
            pytest.fail(f"{needed} is missing, run make first")
    table, loads = library_pulse(path)
    log, _ = spice.run(deck(corner, netlist, loads), tmp_path, "pulse", timeout=300)
    wrong = differences(table, simulated(log))
    assert not wrong, f"library and ngspice in ns differ at {wrong}"


def differences(table, measured):
    return {key: (table[key], measured[key]) for key in table if not close(table[key], measured[key])}


# the comparison itself

def test_close_at_the_tolerance():
    assert close(1.0499, 1.0)
    assert not close(1.0511, 1.0)
    assert close(0.0119, 0.010)
    assert not close(0.0121, 0.010)


def test_missing_measure_fails():
    with pytest.raises(AssertionError, match="no single pn_end"):
        simulated("p_start = 2.05e-09\np_end = 2.5e-09\npn_start = 2.03e-09\n")


def test_garbled_measure_fails():
    with pytest.raises(AssertionError, match="no single p_end"):
        simulated("p_start = 2.05e-09\np_end = failed\npn_start = 2.03e-09\npn_end = 2.45e-09\n")


def test_swapped_edges_and_pins_differ():
    measured = {("P", "start"): 0.282, ("P", "end"): 0.860, ("PN", "start"): 0.135, ("PN", "end"): 0.684}
    assert differences(dict(measured), measured) == {}
    edges = {**measured, ("P", "start"): measured["P", "end"], ("P", "end"): measured["P", "start"]}
    assert set(differences(edges, measured)) == {("P", "start"), ("P", "end")}
    pins = {**measured, ("P", "start"): measured["PN", "start"], ("PN", "start"): measured["P", "start"]}
    assert set(differences(pins, measured)) == {("P", "start"), ("PN", "start")}

