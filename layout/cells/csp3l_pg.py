from .. import rules, stack, template, wire
from ..stack import Column, Gate, Row

PORTS = ("P", "PN", "CLK", "VDD", "VSS")
DIRECTIONS = {"P": "OUTPUT", "PN": "OUTPUT", "CLK": "INPUT"}

# horizontal metal1 tracks across the channel. T0 passes over the nand's nmos but cannot take
# gate contacts there. CLK has T3 to itself, 460 nm above T2, to keep its coupling low.
T0, T1, T2, T3 = 1065, 1435, 1805, 2265
PIN = 330
NAND_PMOS = 500
NAND_NMOS = 500
# devices in series in each delay stage
STAGE = 4
# column indices after the chain: clock inverter, first nand column, P inverter
CLOCK = STAGE + 1
NAND = STAGE + 2
INVERTER = STAGE + 6

# drain vias sit this low on a pmos contact and this high on an nmos contact, so that their
# metal2 keeps clear of the P and PN lines that a bank runs over the rails
PMOS_VIA = 3110
NMOS_VIA = 660


def columns():
    g = Gate
    return [
        # delay chain
        Column(g("clk_n", 150), g("clk_n", 150)),
        *[Column(g("clk_n", 150), g("clk_delay", 150)) for _ in range(STAGE - 1)],
        Column(g("clk_delay", 150), g("clk_delay", 150)),
        # clock inverter
        Column(g("CLK", 150), g("CLK", 150)),
        # PN nand, two fingers at every position of both rows
        Column(g("clk_delay_n", NAND_PMOS), g("clk_delay_n", NAND_NMOS)),
        Column(g("CLK", NAND_PMOS), g("CLK", NAND_NMOS)),
        Column(g("CLK", NAND_PMOS), g("CLK", NAND_NMOS)),
        Column(g("clk_delay_n", NAND_PMOS), g("clk_delay_n", NAND_NMOS)),
        # P inverter
        Column(g("PN", 1000), g("PN", 500)),
    ]


def rows():
    rise = [f"rise_stack{index}" for index in range(1, STAGE)]
    fall = [f"fall_stack{index}" for index in range(STAGE - 1, 0, -1)]
    p = ["clk_delay", *rise, "VDD", ("clk_delay_n", "clk_n"), "VDD", "PN", "VDD", "PN", "VDD", "P"]
    n = ["clk_delay", "VSS", *fall, ("clk_delay_n", "clk_n"), "VSS", "pulse_1", "PN", "pulse_1", "VSS", "P"]
    return {"p": Row("p", p), "n": Row("n", n)}


def _pins(placement):
    """The P and PN pin boxes beside the inverter, clear of the P drain strap and of each other."""
    x = placement.x
    strap = placement.contact("p", INVERTER + 1)[0]
    pn = (x[INVERTER] - 5 - PIN, 1185, x[INVERTER] - 5, 1185 + PIN)
    p = (strap + rules.M1_WIDTH // 2 - PIN, 1785, strap + rules.M1_WIDTH // 2, 1785 + PIN)
    return {"P": p, "PN": pn}


def taps(placement):
    """Where a bank lands the via of its P and PN lines, each at the middle of the pin."""
    return {net: (wire.snap((x0 + x1) / 2), wire.snap((y0 + y1) / 2)) for net, (x0, y0, x1, y1) in _pins(placement).items()}


def route(drawing, placement):
    x = placement.x
    half = rules.POLY_WIDTH // 2

    def at(kind, gap, side=None):
        position, ys, net = placement.contact(kind, gap, side)
        return position, ys[0]

    def gate(index, y, offset=0):
        wire.gate_contact(drawing, x[index], y, placement.columns[index].n.net, offset)

    def via(net, point):
        """A drain via inside the band that a bank leaves free of its lines, with metal1 enough for M1.d."""
        y = PMOS_VIA if point[1] > template.HEIGHT // 2 else NMOS_VIA
        wire.via1(drawing, point[0], y, net)
        drawing.box("Metal1", point[0] - 160, y - 145, point[0] + 160, y + 145, net)
        return point[0], y

    def drop(net, point, track):
        """A drain through metal2 to a track, across the tracks between."""
        start = via(net, point)
        wire.path(drawing, "Metal2", net, [start, (start[0], track)])
        wire.via1(drawing, start[0], track, net, vertical_m1=False)

    def metal1(net, points):
        wire.path(drawing, "Metal1", net, points)

    def pin(net, box):
        drawing.box("Metal1", *box, net)
        drawing.pin("Metal1", *box, net)

    # rails
    for found in placement.contacts.values():
        for position, ys, net in (found.values() if isinstance(found, dict) else [found]):
            if net == "VDD":
                metal1(net, [(position, ys[0]), (position, template.VDD_RAIL[0])])
            elif net == "VSS":
                metal1(net, [(position, ys[-1]), (position, template.RAIL[1])])

    # full columns and the chain's gate bars
    stack.join_columns(drawing, placement)
    bottom, top = 2780, 2910
    drawing.box("GatPoly", x[0] - half, bottom, x[STAGE - 1] + half, top, "clk_n")
    for index in range(1, STAGE):
        drawing.box("GatPoly", x[index] - half, bottom, x[index] + half, placement.channel("p", index)[0], "clk_n")
    bottom, top = 870, 1000
    drawing.box("GatPoly", x[1] - half, bottom, x[STAGE] + half, top, "clk_delay")
    for index in range(1, STAGE):
        drawing.box("GatPoly", x[index] - half, placement.channel("n", index)[1], x[index] + half, top, "clk_delay")

    # clk_delay: the chain's first stage out at the cell edge, back to the second stage
    top, bottom = at("p", 0), at("n", 0)
    metal1("clk_delay", [bottom, top])
    gate(STAGE, T1)
    wire.track(drawing, "clk_delay", T1, top[0], x[STAGE])

    # clk_n
    top, bottom = at("p", CLOCK, "right"), at("n", CLOCK, "right")
    drop("clk_n", top, T0)
    metal1("clk_n", [bottom, (bottom[0], T0)])
    gate(0, T0, 110)
    wire.track(drawing, "clk_n", T0, x[0] + 110, top[0])

    # clk_delay_n to both outer nand columns, its nmos drain over the clk_n track. The far contact
    # sits 110 nm left of its column, so that its pad keeps Gat.b to the PN pad on the inverter below.
    top, bottom = via("clk_delay_n", at("p", CLOCK, "left")), via("clk_delay_n", at("n", CLOCK, "left"))
    wire.path(drawing, "Metal2", "clk_delay_n", [bottom, top])
    wire.via1(drawing, top[0], T2, "clk_delay_n", vertical_m1=False)
    gate(NAND, T2)
    gate(NAND + 3, T2, -110)
    wire.track(drawing, "clk_delay_n", T2, top[0], x[NAND + 3] - 110)

    # CLK to the clock inverter and the inner nand columns, pin over the gap between them
    gate(CLOCK, T3)
    gate(NAND + 1, T3)
    gate(NAND + 2, T3)
    wire.track(drawing, "CLK", T3, x[CLOCK], x[NAND + 2])
    middle = at("p", NAND)[0]
    pin("CLK", (middle - PIN // 2, T3 - rules.M1_WIDTH // 2, middle + PIN // 2, T3 - rules.M1_WIDTH // 2 + PIN))

    # pulse_1 between the nand's two halves
    first, second = at("n", NAND + 1), at("n", NAND + 3)
    metal1("pulse_1", [first, (first[0], T0), (second[0], T0), second])

    # PN: both pmos drains and the nmos drain through metal2 to a track, on to the inverter
    for kind, gap in (("p", NAND + 1), ("n", NAND + 2), ("p", NAND + 3)):
        drop("PN", at(kind, gap), T1)
    # the inverter's contact sits between the last nand column and the P strap, as far from each as Gat.b
    # and M1.b allow, with its metal1 cap along the column rather than the track to clear the strap
    offset = -115
    stub = rules.POLY_WIDTH // 2
    drawing.box("GatPoly", x[INVERTER] + offset - stub, T1 - stub, x[INVERTER] + stub, T1 + stub, "PN")
    pad = rules.CONT // 2 + rules.CONT_POLY_ENCLOSURE
    centre = x[INVERTER] + offset
    drawing.box("GatPoly", centre - pad, T1 - pad, centre + pad, T1 + pad, "PN")
    drawing.box("Cont", centre - rules.CONT // 2, T1 - rules.CONT // 2, centre + rules.CONT // 2, T1 + rules.CONT // 2, "PN")
    cap = rules.CONT // 2 + rules.M1_ENDCAP
    drawing.box("Metal1", centre - rules.CONT // 2, T1 - cap, centre + rules.CONT // 2, T1 + cap, "PN")
    wire.track(drawing, "PN", T1, at("p", NAND + 1)[0], centre)
    pins = _pins(placement)
    pin("PN", pins["PN"])

    # P at the cell edge
    metal1("P", [at("n", INVERTER + 1), at("p", INVERTER + 1)])
    pin("P", pins["P"])


def build(name="CSP3L_PG_X1"):
    drawing = wire.Drawing(name)
    placement = stack.place(columns(), rows(), keep=set(PORTS))
    template.draw(drawing, placement.width)
    stack.draw(drawing, placement)
    route(drawing, placement)
    return drawing, placement
