from .. import stack, template, wire
from ..stack import Column, Gate, Row

PORTS = ("Q", "CLK", "D", "VDD", "VSS")
DIRECTIONS = {"Q": "OUTPUT", "CLK": "INPUT", "D": "INPUT"}


def columns():
    g = Gate
    return [
        # clock inverter and fall pulse nand
        Column(g("CLK", 300), g("CLK", 150)),
        Column(g("qd", 300), g("qd", 500)),
        Column(g("clk_delay_n", 300), g("clk_delay_n", 500)),
        Column(g("CLK", 300), g("CLK", 500)),
        # delay chain
        Column(g("clk_delay", 150), g("clk_delay", 150)),
        *[Column(g("clk_n", 150), g("clk_delay", 150)) for _ in range(4)],
        Column(g("clk_n", 150), g("clk_n", 150)),
        # rise pulse nor
        Column(g("clk_n", 500), g("clk_n", 150)),
        Column(g("clk_delay", 500), g("clk_delay", 150)),
        Column(g("qd", 500), g("qd", 150)),
        # fall path nor and rise path nand
        Column(g("fall_n", 500), g("fall_n", 300)),
        Column(g("D", 500), g("D", 300)),
        Column(g("D", 300), g("D", 500)),
        Column(g("rise", 300), g("rise", 500)),
        # output and keeper
        Column(g("s", 1120), g("s", 150)),
        Column(g("qb", 150), g("qb", 150)),
        Column(g("r", 150), g("r", 740)),
        # qb and qd
        Column(g("Q", 500), g("Q", 300)),
        Column(g("qb", 300), g("qb", 150)),
    ]


def rows():
    p = ["clk_n", "VDD", "fall_n", "VDD", ("fall_n", "clk_delay_n"),
         "VDD", "rise_stack4", "rise_stack3", "rise_stack2", "rise_stack1", ("clk_delay", "rise"),
         "rise_nor1", "rise_nor2", ("VDD", "r"),
         "fall_path", "VDD", "s", ("VDD", "Q"),
         "VDD", "keep_up", ("Q", "qb"),
         "VDD", "qd"]
    n = ["clk_n", "VSS", "fall_nand2", "fall_nand1", ("fall_n", "clk_delay_n"),
         "fall_stack1", "fall_stack2", "fall_stack3", "fall_stack4", "VSS", ("clk_delay", "rise"),
         "VSS", "rise", "VSS",
         "r", "VSS", "rise_path", ("s", "Q"),
         "keep_down", "VSS", ("Q", "qb"),
         "VSS", "qd"]
    return {"p": Row("p", p), "n": Row("n", n)}


# horizontal metal1 tracks across the channel
T0, T1, T2, T3, T4 = 1060, 1430, 1800, 2170, 2540
PIN = (330, 330)


def route(drawing, placement):
    x = placement.x

    def at(kind, gap, side=None):
        position, rows, net = placement.contact(kind, gap, side)
        return position, rows[0] if kind == "p" else rows[0], net

    def gate(index, y, offset=0):
        wire.gate_contact(drawing, x[index], y, placement.columns[index].n.net, offset)

    def via(net, point, along_track=False):
        wire.via1(drawing, point[0], point[1], net, vertical_m1=not along_track, vertical_m2=True)
        if not along_track:
            # a diffusion contact that only meets metal2 needs more metal1 for M1.d
            if point[1] > template.HEIGHT // 2:
                drawing.box("Metal1", point[0] - 105, 2800, point[0] + 105, point[1] + 145, net)
            else:
                drawing.box("Metal1", point[0] - 120, 420, point[0] + 120, 800, net)

    def metal2(net, points):
        wire.path(drawing, "Metal2", net, points)

    def metal1(net, points):
        wire.path(drawing, "Metal1", net, points)

    def pin(net, x0, y0):
        drawing.box("Metal1", x0, y0, x0 + PIN[0], y0 + PIN[1], net)
        drawing.pin("Metal1", x0, y0, x0 + PIN[0], y0 + PIN[1], net)

    # rails
    for (kind, gap), found in placement.contacts.items():
        for position, rows, net in (found.values() if isinstance(found, dict) else [found]):
            if net == "VDD":
                metal1(net, [(position, rows[0]), (position, template.VDD_RAIL[0])])
            elif net == "VSS":
                metal1(net, [(position, rows[-1]), (position, template.RAIL[1])])

    # full columns and the chain's gate bars
    stack.join_columns(drawing, placement)
    bar = (2780, 2910)
    drawing.box("GatPoly", x[5] - 65, bar[0], x[9] + 65, bar[1], "clk_n")
    for index in range(5, 9):
        drawing.box("GatPoly", x[index] - 65, bar[0], x[index] + 65, placement.channel("p", index)[0], "clk_n")
    bar = (870, 1000)
    drawing.box("GatPoly", x[4] - 65, bar[0], x[8] + 65, bar[1], "clk_delay")
    for index in range(5, 9):
        drawing.box("GatPoly", x[index] - 65, placement.channel("n", index)[1], x[index] + 65, bar[1], "clk_delay")

    # CLK
    gate(0, T1, 110)
    gate(3, T1, -95)
    wire.track(drawing, "CLK", T1, x[0] + 110, x[3] - 95)
    pin("CLK", 530, T1 - 165)

    # clk_n from the inverter to the chain and the rise nor
    left = at("p", 0)[0]
    metal1("clk_n", [(left, at("n", 0)[1]), (left, at("p", 0)[1])])
    gate(9, T3)
    gate(10, T3, 85)
    wire.track(drawing, "clk_n", T3, left, x[10] + 85)

    # clk_delay_n
    right = at("p", 4, "right")
    via("clk_delay_n", right[:2])
    via("clk_delay_n", at("n", 4, "right")[:2])
    metal2("clk_delay_n", [(right[0], at("n", 4, "right")[1]), right[:2]])
    via("clk_delay_n", (right[0], T2), along_track=True)
    gate(2, T2, -60)
    wire.track(drawing, "clk_delay_n", T2, x[2] - 60, right[0])

    # fall_n
    first, second = at("p", 2), at("p", 4, "left")
    via("fall_n", first[:2])
    via("fall_n", second[:2])
    metal2("fall_n", [first[:2], second[:2], (second[0], T0)])
    via("fall_n", (second[0], T0), along_track=True)
    metal1("fall_n", [at("n", 4, "left")[:2], (second[0], T0)])
    gate(13, T0, -55)
    wire.track(drawing, "fall_n", T0, second[0], x[13] - 55)

    # clk_delay
    top, bottom = at("p", 10, "left"), at("n", 10, "left")
    via("clk_delay", top[:2])
    via("clk_delay", bottom[:2])
    metal2("clk_delay", [bottom[:2], top[:2]])
    via("clk_delay", (top[0], T1), along_track=True)
    gate(4, T1, 85)
    gate(11, T1)
    wire.track(drawing, "clk_delay", T1, x[4] + 85, x[11])

    # rise
    top, bottom, other = at("p", 10, "right"), at("n", 10, "right"), at("n", 12)
    for point in (top, bottom, other):
        via("rise", point[:2])
    metal2("rise", [top[:2], bottom[:2], other[:2]])
    via("rise", (top[0], T2), along_track=True)
    gate(16, T2)
    wire.track(drawing, "rise", T2, top[0], x[16])

    # qd from the far end back to both pulse gates
    edge = at("p", 22)[0]
    metal1("qd", [(edge, at("n", 22)[1]), (edge, at("p", 22)[1])])
    gate(1, T4)
    gate(12, T4)
    wire.track(drawing, "qd", T4, x[1], edge)

    # r
    top, bottom = at("p", 13, "right"), at("n", 14)
    via("r", top[:2])
    via("r", bottom[:2])
    metal2("r", [top[:2], (top[0], bottom[1]), bottom[:2]])
    via("r", (top[0], T3), along_track=True)
    gate(19, T3)
    wire.track(drawing, "r", T3, top[0], x[19])

    # D
    gate(14, T1)
    gate(15, T1)
    wire.track(drawing, "D", T1, x[14], x[15])
    pin("D", x[14] - 80, T1 - 220)
    drawing.box("Metal1", x[14] - 80, T1 - 220, x[15] + 80, T1 + 110, "D")

    # s
    top, bottom = at("p", 16), at("n", 17, "left")
    via("s", top[:2])
    metal2("s", [top[:2], (top[0], T4), (bottom[0], T4), (bottom[0], T0)])
    via("s", (bottom[0], T0), along_track=True)
    metal1("s", [bottom[:2], (bottom[0], T0)])
    gate(17, T0)
    wire.track(drawing, "s", T0, bottom[0], x[17])

    # Q
    first_top, first_bottom = at("p", 17, "right"), at("n", 17, "right")
    second_top, second_bottom = at("p", 20, "left"), at("n", 20, "left")
    for point in (first_top, first_bottom, second_top):
        via("Q", point[:2])
    metal2("Q", [first_bottom[:2], first_top[:2]])
    via("Q", (first_top[0], T1), along_track=True)
    metal2("Q", [(second_top[0], T1), second_top[:2]])
    via("Q", (second_top[0], T1), along_track=True)
    metal1("Q", [second_bottom[:2], (second_bottom[0], T1)])
    gate(20, T1, -60)
    wire.track(drawing, "Q", T1, first_top[0], x[20] - 60)
    pin("Q", 11400, T1 - 220)

    # qb
    top, bottom = at("p", 20, "right"), at("n", 20, "right")
    via("qb", top[:2])
    via("qb", bottom[:2])
    metal2("qb", [bottom[:2], top[:2]])
    via("qb", (top[0], T2), along_track=True)
    gate(18, T2)
    gate(21, T2, -105)
    wire.track(drawing, "qb", T2, x[18], x[21] - 105)


def build(name="CP3L_X1"):
    drawing = wire.Drawing(name)
    placement = stack.place(columns(), rows(), keep=set(PORTS))
    template.draw(drawing, placement.width)
    stack.draw(drawing, placement)
    route(drawing, placement)
    return drawing, placement
