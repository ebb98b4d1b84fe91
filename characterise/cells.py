import re
from dataclasses import dataclass, field
from pathlib import Path

from . import spice

ROOT = spice.ROOT


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    footprint: str
    # the subcircuit's ports in order, with the direction of each signal port
    ports: tuple
    directions: dict
    # for each D edge, the node and edge that close the window in which D gets through
    window_end: dict = field(default_factory=dict)
    # the chain nodes that must be back at rest after CLK falls before the next edge can make a pulse
    reset: tuple = ()

    def netlist(self, root=ROOT):
        path = Path(root, "build", "extracted", f"{self.name}.spice")
        if not path.is_file():
            raise spice.CharacteriseError(f"{path} is missing, run `signoff extract signoff/ppl_sg13g2.toml {self.name}` first")
        return path

    def area(self, root=ROOT):
        """Width times height from the LEF that the layout build writes, which the sign-off holds equal to the committed one."""
        path = Path(root, "build", "lef", f"{self.name}.lef")
        if not path.is_file():
            raise spice.CharacteriseError(f"{path} is missing")
        match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), re.M)
        if not match:
            raise spice.CharacteriseError(f"{path} has no SIZE")
        return round(float(match[1]) * float(match[2]), 4)

    def pins(self):
        return {port: self.directions[port] for port in self.ports if port in self.directions}


BITS = 4
BANK_PORTS = (*[f"Q[{bit}]" for bit in range(BITS)], "CLK", *[f"D[{bit}]" for bit in range(BITS)], "VDD", "VSS")

CELLS = {
    "CP3L_X1": Cell("CP3L_X1", "ff", "cp3l", ("Q", "CLK", "D", "VDD", "VSS"), {"CLK": "input", "D": "input", "Q": "output"},
                    window_end={"rise": ("clk_delay_n", "fall"), "fall": ("clk_delay_n", "fall")},
                    reset=(("clk_delay", "fall"), ("clk_delay_n", "rise"))),
    "CSP3L_PG_X1": Cell("CSP3L_PG_X1", "generator", "csp3l_pg", ("P", "PN", "CLK", "VDD", "VSS"),
                        {"CLK": "input", "P": "output", "PN": "output"}),
    "CSP3L_X1": Cell("CSP3L_X1", "latch", "csp3l", ("Q", "D", "P", "PN", "VDD", "VSS"),
                     {"D": "input", "P": "input", "PN": "input", "Q": "output"}),
    # the rise path of every latch closes with P and the fall path with PN
    "CSP3L_B4_X1": Cell("CSP3L_B4_X1", "ff_bank", "csp3l_b4", BANK_PORTS,
                        {"CLK": "input", **{f"D[{bit}]": "input" for bit in range(BITS)},
                         **{f"Q[{bit}]": "output" for bit in range(BITS)}},
                        window_end={"rise": ("p", "fall"), "fall": ("pn", "rise")}),
}
