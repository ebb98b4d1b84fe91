import argparse
import pathlib

from . import lef, schematic, template
from .cells import cp3l, csp3l, csp3l_b4, csp3l_pg

CELLS = {"CP3L_X1": cp3l, "CSP3L_B4_X1": csp3l_b4, "CSP3L_PG_X1": csp3l_pg, "CSP3L_X1": csp3l}
GENERATOR = "python -m layout build"


def main():
    parser = argparse.ArgumentParser(prog="python -m layout")
    parser.add_argument("command", choices=["build"])
    parser.add_argument("--out", default="build", type=pathlib.Path)
    parser.add_argument("cells", nargs="*", default=sorted(CELLS))
    arguments = parser.parse_args()
    for folder in ("gds", "lef", "columns"):
        (arguments.out / folder).mkdir(parents=True, exist_ok=True)
    macros = []
    for name in arguments.cells:
        module = CELLS[name]
        drawing, placement = module.build(name)
        drawing.component().write_gds(arguments.out / "gds" / f"{name}.gds", with_metadata=False)
        macro = lef.write(drawing, module.PORTS, module.DIRECTIONS, placement.width)
        (arguments.out / "lef" / f"{name}.lef").write_text(lef.library([macro], GENERATOR))
        # a bank is drawn from whole cells and has no column list of its own
        if hasattr(placement, "columns"):
            (arguments.out / "columns" / f"{name}.spice").write_text(schematic.netlist(name, placement, module.PORTS, GENERATOR))
        macros.append(macro)
        print(f"{name}: {placement.width / 1000:.2f} um by {template.HEIGHT / 1000:.2f} um")
    if set(arguments.cells) == set(CELLS):
        (arguments.out / "lef" / "ppl_sg13g2.lef").write_text(lef.library(macros, GENERATOR))


main()
