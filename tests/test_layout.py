import re
import subprocess
import sys
from pathlib import Path

import gdsfactory as gf
import pytest

from layout import lef, rules, schematic, stack, template, wire
from layout.cells import cp3l
from layout.cells import csp3l
from layout.cells import csp3l_pg
from layout.stack import Column, Gate, Row

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "CP3L_X1.spice"


def build(folder):
    subprocess.run([sys.executable, "-m", "layout", "build", "--out", str(folder)], cwd=ROOT, check=True, capture_output=True)
    return folder


def rectangles(text, layer, section):
    """RECTs of one layer inside a PIN or the OBS block of a LEF macro, in nm."""
    found, inside, current = [], False, None
    for line in text.splitlines():
        words = line.split()
        if words[:2] in (["PIN", section], ["OBS"]) and section in (words[-1], "OBS"):
            inside = True
        elif inside and words[:1] == ["END"] and (section == "OBS" or words[1:2] == [section]):
            inside = False
        elif inside and words[:1] == ["LAYER"]:
            current = words[1]
        elif inside and words[:1] == ["RECT"] and current == layer:
            found.append(tuple(round(float(value) * 1000) for value in words[1:5]))
    return found


def region(boxes):
    result = gf.kdb.Region()
    for box in boxes:
        result.insert(gf.kdb.Box(*box))
    return result.merged()


def test_build_is_deterministic(tmp_path):
    first, second = build(tmp_path / "a"), build(tmp_path / "b")
    names = ("CP3L_X1", "CSP3L_X1", "CSP3L_PG_X1", "CSP3L_B4_X1")
    for path in (*[f"gds/{name}.gds" for name in names], *[f"lef/{name}.lef" for name in names], "lef/ppl_sg13g2.lef"):
        assert (first / path).read_bytes() == (second / path).read_bytes(), path


def test_committed_lef_is_the_built_one(tmp_path):
    built = build(tmp_path)
    for name in ("CP3L_X1.lef", "CSP3L_X1.lef", "CSP3L_PG_X1.lef", "CSP3L_B4_X1.lef", "ppl_sg13g2.lef"):
        assert (ROOT / "lef" / name).read_text() == (built / "lef" / name).read_text(), name


def test_lef_covers_exactly_the_drawn_metal():
    drawing, placement = cp3l.build()
    text = lef.write(drawing, cp3l.PORTS, cp3l.DIRECTIONS, placement.width)
    assert f"SIZE {placement.width / 1000:g} BY 3.78 ;" in text
    for layer in ("Metal1", "Metal2"):
        written = [box for section in (*cp3l.PORTS, "OBS") for box in rectangles(text, layer, section)]
        drawn = region(box for box, _ in drawing.boxes[layer])
        assert (region(written) ^ drawn).is_empty(), layer
    assert not rectangles(text, "Metal2", "Q"), "metal2 belongs in the obstruction"
    for port in cp3l.PORTS:
        pins = region(rectangles(text, "Metal1", port))
        nets = region(box for box, net in drawing.boxes["Metal1"] if net == port)
        assert (pins ^ nets).is_empty(), port


def test_lef_antenna_areas_match_the_schematic_gates():
    drawing, placement = cp3l.build()
    text = lef.write(drawing, cp3l.PORTS, cp3l.DIRECTIONS, placement.width)
    schematic = (ROOT / "cells" / "CP3L_X1.spice").read_text()
    for pin in ("CLK", "D"):
        widths = [float(width) for width in re.findall(rf"^X\w+ \S+ {pin} \S+ \S+ sg13_lv_\w+ w=([\d.]+)u", schematic, re.M)]
        written = re.search(rf"PIN {pin}\n.*?ANTENNAGATEAREA ([\d.]+)", text, re.S)
        assert written and abs(float(written[1]) - sum(widths) * 0.13) < 1e-4, pin


def test_lef_refuses_a_port_without_label_or_metal():
    drawing = wire.Drawing("LONE")
    drawing.box("Metal1", 0, 0, 500, 500, "A")
    with pytest.raises(ValueError, match="no label"):
        lef.write(drawing, ("A",), {"A": "INPUT"}, 480)
    drawing.pin("Metal1", 0, 0, 500, 500, "A")
    with pytest.raises(ValueError, match="no metal1 on port B"):
        drawing.labels.append(("Metal1.text", "B", 10, 10))
        lef.write(drawing, ("A", "B"), {"A": "INPUT", "B": "INPUT"}, 480)


def test_drawing_refuses_off_grid_and_empty_boxes():
    drawing = wire.Drawing("GRID")
    drawing.box("Metal1", 0, 0, 160, 160)
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        drawing.box("Metal1", 0, 0, 161, 160)
    with pytest.raises(ValueError, match="empty"):
        drawing.box("Metal1", 0, 0, 0, 160)


def test_width_must_be_whole_sites():
    template.draw(wire.Drawing("SITE"), 960)
    with pytest.raises(ValueError, match="whole number"):
        template.draw(wire.Drawing("SITE"), 965)


def inverter_rows(p_gaps, n_gaps):
    return {"p": Row("p", p_gaps), "n": Row("n", n_gaps)}


def test_pitch_takes_the_wider_row_in_either_order():
    pitches = []
    for p_width, n_width in ((150, 500), (500, 150)):
        columns = [Column(Gate("A", p_width), Gate("A", n_width)), Column(Gate("B", p_width), Gate("B", n_width))]
        placement = stack.place(columns, inverter_rows(["Y", "VDD", "Z"], ["Y", "VSS", "Z"]), keep={"Y", "Z", "VDD", "VSS"})
        pitches.append(placement.x[1] - placement.x[0])
    assert pitches[0] == pitches[1] == 65 + 140 + 160 + 140 + 65


def test_spread_widens_only_the_named_gap():
    columns = [Column(Gate(name, 150), Gate(name, 150)) for name in "ABC"]
    rows = inverter_rows(["Y", "VDD", "Z", "VDD"], ["Y", "VSS", "Z", "VSS"])
    plain = stack.place(columns, rows, keep={"Y", "Z", "VDD", "VSS"})
    spread = stack.place(columns, rows, keep={"Y", "Z", "VDD", "VSS"}, spread={2: 340})
    assert spread.x[1] - spread.x[0] == plain.x[1] - plain.x[0]
    assert spread.x[2] - spread.x[1] == plain.x[2] - plain.x[1] + 340
    assert spread.width >= plain.width + 340 - template.SITE


def test_series_node_needs_equal_widths():
    columns = [Column(Gate("A", 300), Gate("A", 300)), Column(Gate("B", 300), Gate("B", 500))]
    with pytest.raises(ValueError, match="series node"):
        stack.place(columns, inverter_rows(["Y", "VDD", "Y"], ["Y", "inner", "VSS"]), keep={"Y", "VDD", "VSS"})


def test_row_must_end_in_a_contacted_net_and_match_the_columns():
    columns = [Column(Gate("A", 300), Gate("A", 300))]
    with pytest.raises(ValueError, match="must end"):
        stack.place(columns, inverter_rows(["inner", "VDD"], ["Y", "VSS"]), keep={"Y", "VDD", "VSS"})
    with pytest.raises(ValueError, match="gaps for 1 columns"):
        stack.place(columns, inverter_rows(["Y", "VDD", "Y"], ["Y", "VSS"]), keep={"Y", "VDD", "VSS"})


def test_device_rows_keep_the_well_and_implant_rules():
    widest_p, widest_n = 1120, 900
    assert template.N_BOTTOM >= template.PSD_TAP[1] + rules.PSD_NGATE
    assert template.P_TOP <= template.PSD_PMOS[1] - rules.PSD_PGATE
    assert template.P_TOP - widest_p >= template.NWELL[0] + rules.NWELL_PACTIVE
    assert template.N_BOTTOM + widest_n <= template.NWELL[0] - rules.NWELL_NACTIVE
    widths = [gate.width for column in cp3l.columns() for gate in (column.p, column.n)]
    assert max(column.p.width for column in cp3l.columns()) <= widest_p
    assert max(column.n.width for column in cp3l.columns()) <= widest_n
    assert min(widths) >= 150


@pytest.mark.parametrize("name, module", [("CP3L_X1", cp3l), ("CSP3L_PG_X1", csp3l_pg), ("CSP3L_X1", csp3l)])
def test_schematic_matches_the_columns_and_their_diffusion(name, module):
    _, placement = module.build(name)
    assert schematic.compare((ROOT / "cells" / f"{name}.spice").read_text(), placement) == []


def schematic_with(old, new):
    text = SCHEMATIC.read_text()
    assert text.count(old) == 1, old
    return text.replace(old, new)


def test_area_just_inside_and_just_past_the_tolerance():
    _, placement = cp3l.build()
    line = "XN1 clk_n CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.1005p"
    assert schematic.compare(schematic_with(line, line.replace("0.1005p", "0.1005004p")), placement) == []
    differences = schematic.compare(schematic_with(line, line.replace("0.1005p", "0.1005006p")), placement)
    assert len(differences) == 1 and differences[0].startswith("XN1: at clk_n")


def test_swapped_drain_and_source_still_match():
    _, placement = cp3l.build()
    line = "XN1 clk_n CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.05625p ps=0.635u"
    swapped = "XN1 VSS CLK clk_n VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05625p pd=0.635u as=0.1005p ps=1.34u"
    assert schematic.compare(schematic_with(line, swapped), placement) == []


def test_missing_extra_and_resized_devices_fail():
    _, placement = cp3l.build()
    line = "XN1 clk_n CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.05625p ps=0.635u"
    missing = schematic.compare(schematic_with(line + "\n", ""), placement)
    assert missing == ["the columns have a sg13_lv_nmos with gate CLK, w 150 nm and ends VSS clk_n that the schematic lacks"]
    extra = schematic.compare(schematic_with(line, line + "\n" + line.replace("XN1", "XN99")), placement)
    assert extra == ["XN99: the columns have no sg13_lv_nmos with gate CLK, w 150 nm and ends VSS clk_n"]
    resized = schematic.compare(schematic_with(line, line.replace("w=0.15u", "w=0.3u")), placement)
    assert len(resized) == 2


def test_garbled_or_incomplete_lines_stop():
    line = "XN1 clk_n CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.05625p ps=0.635u"
    for broken, message in ((line.replace(" pd=1.34u", ""), "XN1 has no pd"),
                            (line.replace("ad=0.1005p", "ad=0.1005"), "ad=0.1005 is not a number"),
                            (line.replace("XN1 clk_n", "XN1clk_n"), "line 4 is not a device line")):
        with pytest.raises(schematic.SchematicError, match=message):
            schematic.read(schematic_with(line, broken))


def test_diffusion_of_each_kind_of_gap():
    # the figures are those that Magic gives for the same shapes in the kit's extraction
    columns = [Column(Gate(net, 150), Gate(net, 150)) for net in ("a", "b", "c")]
    rows = {"p": Row("p", ["VDD", "inner", "out", "VDD"]), "n": Row("n", ["VSS", "lower", "out", "VSS"])}
    placement = stack.place(columns, rows, keep=set())
    assert stack.diffusion(placement, "p", 1, "left") == (13500, 330)
    assert stack.diffusion(placement, "p", 1, "right") == (13500, 330)
    assert stack.diffusion(placement, "p", 2, "left") == (55500, 740)
    assert stack.diffusion(placement, "p", 0, "right") == (100500, 1340)


def test_columns_name_every_terminal_of_a_break():
    columns = [Column(Gate("a", 300), Gate("a", 150)), Column(Gate("b", 150), Gate("b", 300))]
    rows = {"p": Row("p", ["VDD", ("x", "y"), "VDD"]), "n": Row("n", ["VSS", ("x", "y"), "VSS"])}
    found = [(model[-4:], gate, [net for net, _, _ in ends]) for model, gate, _, ends in schematic.devices(stack.place(columns, rows, keep=set()))]
    assert found == [("pmos", "a", ["VDD", "x"]), ("pmos", "b", ["y", "VDD"]), ("nmos", "a", ["VSS", "x"]), ("nmos", "b", ["y", "VSS"])]


def test_break_between_rows_of_unequal_widths_keeps_the_activ_space():
    # the narrower device sits on a different side in each row, so each row alone would ask for less
    columns = [Column(Gate("a", 300), Gate("a", 150)), Column(Gate("b", 150), Gate("b", 300))]
    rows = {"p": Row("p", ["VDD", ("x", "y"), "VDD"]), "n": Row("n", ["VSS", ("x", "y"), "VSS"])}
    placement = stack.place(columns, rows, keep=set())
    drawing = wire.Drawing("T")
    stack.draw(drawing, placement)
    activ = wire.region(drawing.boxes["Activ"])
    assert activ.space_check(rules.ACT_SPACE).is_empty()
    assert not activ.space_check(rules.ACT_SPACE + 5).is_empty()


def test_bank_lines_reach_the_generator_taps():
    drawing, placement = csp3l_pg.build()
    taps = csp3l_pg.taps(placement)
    lines = {"PN": (105, 305), "P": (3465, 3665)}
    half = rules.M2_WIDTH // 2

    def crowded(extra=()):
        """M2.b errors of the cell's metal2 with the lines, vias and stubs that a bank adds over it."""
        copy = wire.Drawing(drawing.name)
        copy.boxes["Metal2"] = list(drawing.boxes["Metal2"])
        for net, (x, y) in taps.items():
            bottom, top = lines[net]
            copy.box("Metal2", 105, bottom, placement.width - 105, top, net)
            wire.via1(copy, x, y, net)
            wire.path(copy, "Metal2", net, [(x, y), (x, (bottom + top) // 2)])
        for box in extra:
            copy.box("Metal2", *box, "other")
        return wire.region(copy.boxes["Metal2"]).space_check(rules.M2_SPACE)

    def off_metal1(net, x, y):
        """The part of the via's metal1 landing, as wire.via1 draws it, that the net's own metal1 leaves uncovered."""
        across, along = rules.VIA1 // 2 + rules.VIA1_M1_ENCLOSURE, rules.VIA1 // 2 + rules.VIA1_M1_ENDCAP
        landing = region([(x - across, y - along, x + across, y + along)])
        return landing - region(box for box, other in drawing.boxes["Metal1"] if other == net)

    for layer in ("Metal2", "Via1"):
        for (x0, y0, x1, y1), net in drawing.boxes[layer]:
            assert net in ("P", "PN") or (y0 >= 515 and y1 <= 3255), (layer, net, y0, y1)
    assert crowded().is_empty()

    # a shape of another net at M2.b beside a stub passes and one 5 nm closer fails, on both sides
    for net, y0 in (("PN", 600), ("P", 2900)):
        x = taps[net][0]
        for side in (-1, 1):
            edge = x + side * (half + rules.M2_SPACE)
            assert crowded([(edge, y0, edge + side * 200, y0 + 200)]).is_empty(), (net, side)
            assert not crowded([(edge - side * 5, y0, edge + side * 195, y0 + 200)]).is_empty(), (net, side)

    for net, (x, y) in taps.items():
        assert off_metal1(net, x, y).is_empty(), net
    # the P pin ends 20 nm above the landing
    x, y = taps["P"]
    assert off_metal1("P", x, y + 20).is_empty()
    assert not off_metal1("P", x, y + 25).is_empty()
    assert not off_metal1("PN", x, y).is_empty()


def test_latch_taps_keep_the_bank_stubs_clear():
    from layout.cells.csp3l_b4 import LINES

    drawing, placement = csp3l.build()
    taps = csp3l.taps(placement)
    half = rules.M2_WIDTH // 2

    def crowding(net, point, extra=()):
        """Other nets' metal2 closer than M2.b to the net's own once the bank's via, stub and line are on it."""
        x, y = point
        bottom, top = LINES[net]
        bank = wire.Drawing("BANK")
        wire.via1(bank, x, y, net)
        far = bottom if y < bottom else top
        bank.box("Metal2", x - half, min(y, far), x + half, max(y, far), net)
        bank.box("Metal2", rules.M2_SPACE // 2, bottom, placement.width - rules.M2_SPACE // 2, top, net)
        ours = wire.region(bank.boxes["Metal2"] + [box for box in drawing.boxes["Metal2"] if box[1] == net])
        others = wire.region([box for box in drawing.boxes["Metal2"] if box[1] != net] + [(box, "other") for box in extra])
        return ours.separation_check(others, rules.M2_SPACE).count() + (ours & others).count()

    def uncovered(net, x, y):
        """The via's metal1 landing, as wire.via1 draws it, less the net's own metal1."""
        across, along = rules.VIA1 // 2 + rules.VIA1_M1_ENCLOSURE, rules.VIA1 // 2 + rules.VIA1_M1_ENDCAP
        landing = region([(x - across, y - along, x + across, y + along)])
        return landing - region(box for box, other in drawing.boxes["Metal1"] if other == net)

    for net, (x, y) in taps.items():
        assert crowding(net, (x, y)) == 0, net
        assert uncovered(net, x, y).is_empty(), net
    assert not uncovered("PN", *taps["P"]).is_empty()

    # a neighbour at M2.b from the stub passes and one 5 nm closer fails, on both sides
    x, y = taps["P"]
    for side in (-1, 1):
        edge = x + side * (half + rules.M2_SPACE)
        assert crowding("P", (x, y), [(edge, 3000, edge + side * 200, 3200)]) == 0
        assert crowding("P", (x, y), [(edge - side * 5, 3000, edge + side * 195, 3200)]) > 0
    x, y = taps["PN"]
    edge = x + half + rules.M2_SPACE
    assert crowding("PN", (x, y), [(edge, 600, edge + 200, 800)]) == 0
    assert crowding("PN", (x, y), [(edge - 5, 600, edge + 195, 800)]) > 0

    # the PN pin ends 20 nm below the landing
    assert uncovered("PN", x, y - 20).is_empty()
    assert not uncovered("PN", x, y - 25).is_empty()
