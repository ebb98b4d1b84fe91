from .. import rules, stack, template, wire
from ..stack import Column, Gate, Row

PORTS = ("Q", "CLK", "D", "VDD", "VSS")
DIRECTIONS = {"Q": "OUTPUT", "CLK": "INPUT", "D": "INPUT"}

# horizontal metal1 tracks across the channel between the device rows
T0, T1, T2, T3, T4 = 1060, 1430, 1800, 2165, 2530
PIN = 330


def columns():
    g = Gate
    return [
        # fall path nor
        Column(g("D", 500), g("D", 300)),
        Column(g("fall_n", 500), g("fall_n", 300)),
        # fall pulse nand and clock inverter
        Column(g("qd", 300), g("qd", 500)),
        Column(g("clk_delay_n", 300), g("clk_delay_n", 500)),
        Column(g("CLK", 300), g("CLK", 500)),
        Column(g("CLK", 300), g("CLK", 150)),
        # delay chain
        Column(g("clk_delay", 150), g("clk_delay", 150)),
        *[Column(g("clk_n", 150), g("clk_delay", 150)) for _ in range(4)],
        Column(g("clk_n", 150), g("clk_n", 150)),
        # rise pulse nor
        Column(g("clk_n", 500), g("clk_n", 150)),
        Column(g("clk_delay", 500), g("clk_delay", 150)),
        Column(g("qd", 500), g("qd", 150)),
        # rise path nand
        Column(g("D", 300), g("D", 500)),
        Column(g("rise", 300), g("rise", 500)),
        # output, keeper and qb
        Column(g("s", 1120), g("s", 150)),
        Column(g("qb", 150), g("qb", 150)),
        Column(g("r", 150), g("r", 740)),
        Column(g("Q", 500), g("Q", 300)),
        # qd
        Column(g("qb", 300), g("qb", 150)),
    ]


def rows():
    p = ["VDD", "fall_path", ("r", "fall_n"),
         "VDD", "fall_n", "VDD", ("clk_n", "clk_delay_n"),
         "VDD", "rise_stack4", "rise_stack3", "rise_stack2", "rise_stack1", ("clk_delay", "rise"),
         "rise_nor1", "rise_nor2", "VDD",
         "s", "VDD",
         "Q", "keep_up", "VDD", ("qb", "VDD"),
         "qd"]
    n = ["VSS", "r", "VSS",
         "fall_nand2", "fall_nand1", ("fall_n", "VSS"), ("clk_n", "clk_delay_n"),
         "fall_stack1", "fall_stack2", "fall_stack3", "fall_stack4", "VSS", ("clk_delay", "rise"),
         "VSS", "rise", "VSS",
         "rise_path", ("s", "VSS"),
         "keep_down", "Q", "VSS", ("qb", "VSS"),
         "qd"]
    return {"p": Row("p", p), "n": Row("n", n)}


def route(drawing, placement):
    x = placement.x
    half = rules.POLY_WIDTH // 2

    def at(kind, gap, side=None):
        position, ys, net = placement.contact(kind, gap, side)
        return position, ys[0]

    def gate(index, y, offset=0):
        wire.gate_contact(drawing, x[index], y, placement.columns[index].n.net, offset)

    def via(net, point):
        """A via on a diffusion contact, with metal1 enough for M1.d."""
        wire.via1(drawing, point[0], point[1], net)
        if point[1] > template.HEIGHT // 2:
            drawing.box("Metal1", point[0] - 160, point[1] - 145, point[0] + 160, point[1] + 145, net)
        else:
            drawing.box("Metal1", point[0] - 120, 420, point[0] + 120, 800, net)

    def track_via(net, position, y):
        wire.via1(drawing, position, y, net, vertical_m1=False)

    def strap(net, top, bottom, track=None):
        """Join a pmos and an nmos drain at one gap through metal2, and drop it on a track."""
        via(net, top)
        via(net, bottom)
        metal2(net, [bottom, top])
        if track is not None:
            track_via(net, top[0], track)

    def metal1(net, points):
        wire.path(drawing, "Metal1", net, points)

    def metal2(net, points):
        wire.path(drawing, "Metal2", net, points)

    def pin(net, x0, y0, x1, y1):
        drawing.box("Metal1", x0, y0, x1, y1, net)
        drawing.pin("Metal1", x0, y0, x1, y1, net)

    # rails
    for found in placement.contacts.values():
        for position, ys, net in (found.values() if isinstance(found, dict) else [found]):
            if net == "VDD":
                metal1(net, [(position, ys[0]), (position, template.VDD_RAIL[0])])
            elif net == "VSS":
                metal1(net, [(position, ys[-1]), (position, template.RAIL[1])])

    # full columns, the chain's gate bars and the clock joins
    stack.join_columns(drawing, placement)
    bottom, top = 2780, 2910
    drawing.box("GatPoly", x[7] - half, bottom, x[11] + half, top, "clk_n")
    for index in range(7, 11):
        drawing.box("GatPoly", x[index] - half, bottom, x[index] + half, placement.channel("p", index)[0], "clk_n")
    bottom, top = 870, 1000
    drawing.box("GatPoly", x[6] - half, bottom, x[10] + half, top, "clk_delay")
    for index in range(7, 11):
        drawing.box("GatPoly", x[index] - half, placement.channel("n", index)[1], x[index] + half, top, "clk_delay")
    drawing.box("GatPoly", x[11] - half, 2450, x[12] + half, 2580, "clk_n")
    drawing.box("GatPoly", x[4] - half, 1180, x[5] + half, 1310, "CLK")

    # D: pin over the fall path's pmos stack, gates of both paths
    riser = x[0] + 100
    pin("D", x[0] + 20, 3050, x[0] + 20 + PIN, 3050 + PIN)
    metal1("D", [(riser, 3050), (riser, T1)])
    gate(0, T1)
    gate(15, T1)
    wire.track(drawing, "D", T1, x[0], x[15])

    # r
    top, bottom = at("p", 2, "left"), at("n", 1)
    via("r", top)
    via("r", bottom)
    metal2("r", [top, (top[0], bottom[1]), bottom])
    track_via("r", top[0], T2)
    gate(19, T2)
    wire.track(drawing, "r", T2, top[0], x[19])

    # fall_n: pmos drains and the nmos stack end joined over the pmos row
    first, second, bottom = at("p", 2, "right"), at("p", 4), at("n", 5, "left")
    for point in (first, second, bottom):
        via("fall_n", point)
    metal2("fall_n", [first, second, (bottom[0], first[1]), bottom])
    metal1("fall_n", [first, (first[0], T4)])
    gate(1, T4)
    wire.track(drawing, "fall_n", T4, x[1], first[0])

    # qd from the far end to both pulse gates
    edge = at("p", 22)
    metal1("qd", [at("n", 22), edge])
    gate(2, T3)
    gate(14, T3)
    wire.track(drawing, "qd", T3, x[2], edge[0])

    # clk_delay_n
    top = at("p", 6, "right")
    strap("clk_delay_n", top, at("n", 6, "right"), T4)
    gate(3, T4)
    wire.track(drawing, "clk_delay_n", T4, x[3], top[0])

    # CLK: pin over the fall pulse nand's nmos stack
    pin("CLK", x[3] - PIN // 2, 400, x[3] + PIN // 2, 400 + PIN)
    metal1("CLK", [(x[3], 400 + PIN), (x[3], T0)])
    gate(5, T0, -110)
    wire.track(drawing, "CLK", T0, x[3], x[5] - 110)

    # clk_n
    bottom = at("n", 6, "left")
    strap("clk_n", at("p", 6, "left"), bottom)
    metal1("clk_n", [bottom, (bottom[0], T0)])
    gate(11, T0)
    wire.track(drawing, "clk_n", T0, bottom[0], x[11])

    # clk_delay
    top = at("p", 12, "left")
    strap("clk_delay", top, at("n", 12, "left"), T4)
    gate(6, T4, 170)
    gate(13, T4)
    wire.track(drawing, "clk_delay", T4, x[6] + 170, x[13])

    # rise
    top, bottom, other = at("p", 12, "right"), at("n", 12, "right"), at("n", 14)
    for point in (top, bottom, other):
        via("rise", point)
    metal2("rise", [top, bottom, other])
    metal1("rise", [bottom, (bottom[0], T0)])
    jog = x[16] - 85
    wire.track(drawing, "rise", T0, top[0], jog)
    metal1("rise", [(jog, T0), (jog, T1)])
    gate(16, T1)
    wire.track(drawing, "rise", T1, jog, x[16])

    # s
    top, bottom = at("p", 16), at("n", 17, "left")
    via("s", top)
    via("s", bottom)
    metal2("s", [top, (bottom[0], top[1]), bottom])
    metal1("s", [bottom, (bottom[0], T0)])
    gate(17, T0)
    wire.track(drawing, "s", T0, bottom[0], x[17])

    # Q: pin over the keeper's nmos stack, joined to the output drain below the channel
    top, bottom = at("p", 18), at("n", 19)
    via("Q", top)
    metal2("Q", [top, (top[0], T1)])
    track_via("Q", top[0], T1)
    metal1("Q", [bottom, (bottom[0], T1)])
    gate(20, T1, 140)
    wire.track(drawing, "Q", T1, top[0], x[20] + 140)
    pin("Q", bottom[0] - 80 - 2 * PIN // 2 - 100, 400, bottom[0] - 80, 400 + PIN)

    # qb
    top = at("p", 21, "left")
    strap("qb", top, at("n", 21, "left"), T4)
    gate(18, T4, 140)
    gate(21, T4, -105)
    wire.track(drawing, "qb", T4, x[18] + 140, x[21] - 105)


def build(name="CP3L_X1"):
    drawing = wire.Drawing(name)
    placement = stack.place(columns(), rows(), keep=set(PORTS))
    template.draw(drawing, placement.width)
    stack.draw(drawing, placement)
    route(drawing, placement)
    return drawing, placement
