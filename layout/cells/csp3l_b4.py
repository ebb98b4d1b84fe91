from types import SimpleNamespace

from .. import rules, wire
from . import csp3l, csp3l_pg

BITS = 4
PORTS = (*[f"Q[{bit}]" for bit in range(BITS)], "CLK", *[f"D[{bit}]" for bit in range(BITS)], "VDD", "VSS")
DIRECTIONS = {"CLK": "INPUT", **{f"D[{bit}]": "INPUT" for bit in range(BITS)}, **{f"Q[{bit}]": "OUTPUT" for bit in range(BITS)}}

# P and PN cross the latches on metal2, clear of every other metal2 of the parts, which keep theirs
# between these lines. A line ends half the metal2 space inside the cell, so two banks side by side keep M2.b.
LINES = {"PN": (105, 305), "P": (3465, 3665)}
LINE_END = rules.M2_SPACE // 2
SHARED = {"VDD", "VSS", "P", "PN"}


def parts():
    """The latches and the generator from left to right, with the bank's name for each part's ports."""
    latch = lambda bit: (f"bit{bit}", csp3l, {"D": f"D[{bit}]", "Q": f"Q[{bit}]"})
    return [latch(0), latch(1), ("pulse", csp3l_pg, {"CLK": "CLK"}), latch(2), latch(3)]


def build(name="CSP3L_B4_X1"):
    drawing = wire.Drawing(name)
    left = 0
    offsets = {}
    labelled = set()
    for part, module, ports in parts():
        sub, placement = module.build()

        def net_of(net):
            if net is None or net in SHARED:
                return net
            return ports.get(net, f"{part}/{net}")

        for layer, boxes in sub.boxes.items():
            for (x0, y0, x1, y1), net in boxes:
                # the parts' P and PN pins are inner wires of the bank
                if layer.endswith(".pin") and net in ("P", "PN"):
                    continue
                drawing.box(layer, x0 + left, y0, x1 + left, y1, net_of(net))
        for layer, text, x, y in sub.labels:
            if text in ("P", "PN") or net_of(text) in labelled:
                continue
            labelled.add(net_of(text))
            drawing.labels.append((layer, net_of(text), x + left, y))
        for net, (x, y) in module.taps(placement).items():
            x += left
            line = LINES[net]
            wire.via1(drawing, x, y, net)
            far = line[0] if y < line[0] else line[1]
            drawing.box("Metal2", x - rules.M2_WIDTH // 2, min(y, far), x + rules.M2_WIDTH // 2, max(y, far), net)
        offsets[part] = left
        left += placement.width
    for net, (bottom, top) in LINES.items():
        drawing.box("Metal2", LINE_END, bottom, left - LINE_END, top, net)
    return drawing, SimpleNamespace(width=left, offsets=offsets)
