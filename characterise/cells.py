import re
from dataclasses import dataclass
from pathlib import Path

from . import spice

ROOT = spice.ROOT


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    footprint: str
    # for each D edge, the node and edge that close the window in which D gets through
    window_end: dict
    # the chain nodes that must be back at rest after CLK falls before the next edge can make a pulse
    reset: tuple

    def netlist(self, root=ROOT):
        path = Path(root, "build", "extracted", f"{self.name}.spice")
        if not path.is_file():
            raise spice.CharacteriseError(f"{path} is missing, run `signoff extract signoff/ppl_sg13g2.toml {self.name}` first")
        return path

    def area(self, root=ROOT):
        """Width times height from the committed LEF, as the sign-off compares them."""
        path = Path(root, "lef", f"{self.name}.lef")
        if not path.is_file():
            raise spice.CharacteriseError(f"{path} is missing")
        match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), re.M)
        if not match:
            raise spice.CharacteriseError(f"{path} has no SIZE")
        return round(float(match[1]) * float(match[2]), 4)


CELLS = {
    "CP3L_X1": Cell("CP3L_X1", "ff", "cp3l", window_end={"rise": ("clk_delay_n", "fall"), "fall": ("clk_delay_n", "fall")},
                    reset=(("clk_delay", "fall"), ("clk_delay_n", "rise"))),
}
