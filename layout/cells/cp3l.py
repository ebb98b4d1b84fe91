from .. import rules, stack, template, wire
from ..stack import Column, Gate, Row

PORTS = ("Q", "CLK", "D", "VDD", "VSS")
DIRECTIONS = {"Q": "OUTPUT", "CLK": "INPUT", "D": "INPUT"}

# horizontal metal1 tracks across the channel. The lowest passes over the write stacks but cannot
# take their gate contacts. T3 carries CLK and stands further from its neighbours than the pitch,
# because coupling on CLK is paid in every cycle.
T0, T1, T2, T3, T4 = 1065, 1435, 1805, 2265, 2715
PIN = 330
STACK = 500


def columns():
    g = Gate
    return [
        # delay chain
        Column(g("clk_n", 150), g("clk_n", 150)),
        *[Column(g("clk_n", 150), g("clk_delay", 150)) for _ in range(4)],
        Column(g("clk_delay", 150), g("clk_delay", 150)),
        # clock and data inverters
        Column(g("CLK", 150), g("CLK", 150)),
        Column(g("D", 300), g("D", 150)),
        # fall write stack, fall_n low while the window is open, Q high and D low
        Column(g("data_n", 150), g("data_n", STACK)),
        Column(g("qd", 150), g("qd", STACK)),
        Column(g("clk_delay_n", 150), g("clk_delay_n", STACK)),
        Column(g("CLK", 150), g("CLK", STACK)),
        # rise write stack, s low while the window is open, Q low and D high
        Column(g("CLK", 150), g("CLK", STACK)),
        Column(g("D", 150), g("D", STACK)),
        Column(g("clk_delay_n", 150), g("clk_delay_n", STACK)),
        Column(g("qb", 150), g("qb", STACK)),
        # r driver
        Column(g("fall_n", 800), g("fall_n", 300)),
        # output, keeper and qb
        Column(g("s", 1120), g("s", 150)),
        Column(g("qb", 150), g("qb", 150)),
        Column(g("r", 150), g("r", 740)),
        Column(g("Q", 500), g("Q", 300)),
        # qd
        Column(g("qb", 300), g("qb", 150)),
    ]


def rows():
    p = ["clk_delay", "rise_stack1", "rise_stack2", "rise_stack3", "rise_stack4", "VDD", ("clk_delay_n", "clk_n"), "VDD",
         ("data_n", "VDD"), "fall_n", "VDD", "fall_n", "VDD", "s", "VDD", "s", "VDD",
         ("r", "VDD"), "Q", "keep_up", "VDD", ("qb", "VDD"), "qd"]
    n = ["clk_delay", "VSS", "fall_stack4", "fall_stack3", "fall_stack2", "fall_stack1", ("clk_delay_n", "clk_n"), "VSS",
         ("data_n", "VSS"), "fall_3", "fall_2", "fall_1", ("fall_n", "s"), "rise_1", "rise_2", "rise_3", "VSS",
         ("r", "VSS"), "keep_down", "Q", "VSS", ("qb", "VSS"), "qd"]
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
        """A via on a diffusion contact, set towards the rail so that a track clears it, with metal1 enough for M1.d."""
        if point[1] > template.HEIGHT // 2:
            y = point[1] + 15
            wire.via1(drawing, point[0], y, net)
            drawing.box("Metal1", point[0] - 160, y - 145, point[0] + 160, y + 145, net)
        else:
            y = point[1] - 15
            wire.via1(drawing, point[0], y, net)
            drawing.box("Metal1", point[0] - 130, 420, point[0] + 130, 780, net)
        return point[0], y

    def track_via(net, position, y):
        wire.via1(drawing, position, y, net, vertical_m1=False)

    def strap(net, top, bottom, track):
        """Join a pmos and an nmos drain at one gap through metal2, and drop it on a track."""
        metal2(net, [via(net, bottom), via(net, top)])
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

    # full columns and the chain's gate bars
    stack.join_columns(drawing, placement)
    bottom, top = 2780, 2910
    drawing.box("GatPoly", x[0] - half, bottom, x[4] + half, top, "clk_n")
    for index in range(1, 5):
        drawing.box("GatPoly", x[index] - half, bottom, x[index] + half, placement.channel("p", index)[0], "clk_n")
    bottom, top = 870, 1000
    drawing.box("GatPoly", x[1] - half, bottom, x[5] + half, top, "clk_delay")
    for index in range(1, 5):
        drawing.box("GatPoly", x[index] - half, placement.channel("n", index)[1], x[index] + half, top, "clk_delay")

    # clk_delay: the chain's first stage out at the cell edge, back to the second stage
    top, bottom = at("p", 0), at("n", 0)
    metal1("clk_delay", [bottom, top])
    gate(5, T1)
    wire.track(drawing, "clk_delay", T1, top[0], x[5])

    # clk_n
    top, bottom = at("p", 6, "right"), at("n", 6, "right")
    strap("clk_n", top, bottom, T0)
    metal1("clk_n", [bottom, (bottom[0], T0)])
    gate(0, T0, 110)
    wire.track(drawing, "clk_n", T0, x[0] + 110, top[0])

    # clk_delay_n to both write stacks
    top = at("p", 6, "left")
    strap("clk_delay_n", top, at("n", 6, "left"), T4)
    gate(10, T4)
    gate(14, T4)
    wire.track(drawing, "clk_delay_n", T4, top[0], x[14])

    # D and CLK: pins over the chain's pmos stack, which has no contacts to clear
    drop = x[2] - 45
    pin("D", drop - PIN // 2, 3000, drop + PIN // 2, 3000 + PIN)
    metal1("D", [(drop, 3000), (drop, T2)])
    gate(7, T2)
    gate(13, T2)
    wire.track(drawing, "D", T2, drop, x[13])
    drop = x[4] - 155
    pin("CLK", drop - PIN // 2, 3000, drop + PIN // 2, 3000 + PIN)
    metal1("CLK", [(drop, 3000), (drop, T3)])
    gate(6, T3)
    gate(11, T3)
    gate(12, T3)
    wire.track(drawing, "CLK", T3, drop, x[12])

    # data_n
    top, bottom = at("p", 8, "left"), at("n", 8, "left")
    top = via("data_n", top)
    metal2("data_n", [top, (top[0], T1)])
    track_via("data_n", top[0], T1)
    metal1("data_n", [bottom, (bottom[0], T1)])
    gate(8, T1)
    wire.track(drawing, "data_n", T1, top[0], x[8])

    # fall_n: pmos drains through metal2 over the row, the stack end below the channel
    first, second, bottom = at("p", 9), at("p", 11), at("n", 12, "left")
    first = via("fall_n", first)
    via("fall_n", second)
    metal2("fall_n", [first, (bottom[0], first[1]), (bottom[0], T0)])
    track_via("fall_n", bottom[0], T0)
    metal1("fall_n", [bottom, (bottom[0], T0)])
    gate(16, T0, 140)
    wire.track(drawing, "fall_n", T0, bottom[0], x[16] + 140)

    # s: the stack end and the pmos drains through metal2, down to a track at the far drain
    bottom, first, second = at("n", 12, "right"), at("p", 13), at("p", 15)
    bottom = via("s", bottom)
    first = via("s", first)
    second = via("s", second)
    metal2("s", [bottom, (bottom[0], first[1]), second, (second[0], T2)])
    track_via("s", second[0], T2)
    gate(17, T2)
    wire.track(drawing, "s", T2, second[0], x[17])

    # r
    top = at("p", 17, "left")
    strap("r", top, at("n", 17, "left"), T3)
    gate(19, T3, 100)
    wire.track(drawing, "r", T3, top[0], x[19] + 100)

    # Q: pin beside the output nmos drain, joined to the pmos drain and the qb inverter through metal2
    top, bottom = at("p", 18), at("n", 19)
    top, low = via("Q", top), via("Q", bottom)
    turn = x[20] - 200
    metal2("Q", [top, (top[0], T0), (turn, T0)])
    metal2("Q", [low, (low[0], T0)])
    track_via("Q", turn, T0)
    gate(20, T0, 200)
    wire.track(drawing, "Q", T0, turn, x[20] + 200)
    pin("Q", bottom[0] - 80 - 2 * PIN // 2 - 100, 400, bottom[0] - 80, 400 + PIN)

    # qb to the keeper, the qd inverter and the rise stack, whose gate contact sits low to clear the r driver
    top = at("p", 21, "left")
    strap("qb", top, at("n", 21, "left"), T4)
    gate(15, T3, -50)
    metal1("qb", [(x[15] - 50, T3), (x[15] - 50, T4)])
    gate(18, T4, 140)
    gate(21, T4, -105)
    wire.track(drawing, "qb", T4, x[15] - 50, x[21] - 105)

    # qd from the far end to the fall stack
    edge = at("p", 22)
    metal1("qd", [at("n", 22), edge])
    gate(9, T1)
    wire.track(drawing, "qd", T1, x[9], edge[0])


def build(name="CP3L_X1"):
    drawing = wire.Drawing(name)
    placement = stack.place(columns(), rows(), keep=set(PORTS))
    template.draw(drawing, placement.width)
    stack.draw(drawing, placement)
    route(drawing, placement)
    return drawing, placement
