from .. import rules, stack, template, wire
from ..stack import Column, Gate, Row

PORTS = ("Q", "CLK", "D", "VDD", "VSS")
DIRECTIONS = {"Q": "OUTPUT", "CLK": "INPUT", "D": "INPUT"}

# six horizontal metal1 tracks across the channel, each 180 nm from the contacts of the rows and from its
# neighbours. Apart from the landing of r, no via sits on a track: drains reach a track through metal1 from
# one row and through a metal2 strap from the other, so the tracks can be this close.
T0, T1, T2, T3, T4, T5 = 1040, 1380, 1720, 2060, 2400, 2740
PIN = 330
STACK = 500
# r runs on metal2 along the bottom of the cell, over the VSS rail and clear of the clock tracks. The nmos
# drain vias sit high enough to keep M2.b to it, with their metal1 end caps along the row for M1.b to T0.
R_LINE = 205
N_VIA = 660
# the via from that line to T2 sits above the track, so that its metal1 keeps M1.b to qb on T1, and its
# landing grows towards the free T3 for M1.d
R_LANDING = 1745
# the break between the rise stack and the data inverter is widened so that the D pin fits between
# its two pmos contacts
SPREAD = {10: 340}
# gate contacts move along their track until they clear the metal1 of a drain beside their column
CLEARANCE = rules.M1_WIDTH // 2 + rules.CONT // 2 + rules.M1_ENDCAP + rules.M1_SPACE
# gate contacts moved further along their track, past a taller neighbour's diffusion or a neighbouring pad
NUDGE = {(1, T0): -40, (2, T1): -90, (2, T5): 100, (4, T0): 100, (12, T5): -780, (20, T3): 20, (21, T5): 60}


def columns():
    g = Gate
    return [
        # qb inverter and output group
        Column(g("Q", 500), g("Q", 300)),
        Column(g("s", 1120), g("s", 150)),
        Column(g("qb", 150), g("qb", 150)),
        Column(g("r", 150), g("r", 900)),
        # s_b inverter
        Column(g("s", 150), g("s", 150)),
        # rise stack and its hold, s low in the window while Q is 0 and D is 1, then until qb falls
        Column(g("CLK", 150), g("CLK", STACK)),
        Column(g("qb", 150), g("qb", STACK)),
        Column(g("s_b", 150), g("s_b", 150)),
        Column(g("clk_delay_n", 150), g("clk_delay_n", STACK)),
        Column(g("D", 150), g("D", STACK)),
        # data and qd inverters
        Column(g("D", 300), g("D", 150)),
        Column(g("qb", 300), g("qb", 150)),
        # fall stack and its hold, fall_n low in the window while Q is 1 and D is 0, then until qd falls
        Column(g("data_n", 150), g("data_n", STACK)),
        Column(g("clk_delay_n", 150), g("clk_delay_n", STACK)),
        Column(g("r", 150), g("r", 150)),
        Column(g("qd", 150), g("qd", STACK)),
        Column(g("CLK", 150), g("CLK", STACK)),
        # r inverter, clock inverter and the two delay stages of two devices
        Column(g("fall_n", 1120), g("fall_n", 300)),
        Column(g("CLK", 150), g("CLK", 150)),
        Column(g("clk_delay", 150), g("clk_delay", 150)),
        Column(g("clk_n", 150), g("clk_delay", 150)),
        Column(g("clk_n", 150), g("clk_n", 150)),
    ]


def rows():
    p = ["qb", "VDD", "Q", "keep_up", "VDD", ("s_b", "VDD"), "s", "VDD", "rise_pu", "s", ("rise_pu", "VDD"), ("data_n", "VDD"),
         ("qd", "fall_pu"), "fall_n", "fall_pu", "VDD", "fall_n", ("VDD", "r"), "VDD", ("clk_n", "clk_delay_n"), "VDD", "rise_stack", "clk_delay"]
    n = ["qb", "VSS", "keep_down", "Q", "VSS", ("s_b", "s"), "rise_1", "rise_2", "VSS", "rise_3", ("rise_2", "VSS"), ("data_n", "VSS"),
         ("qd", "fall_2"), "fall_3", "VSS", "fall_2", "fall_1", ("fall_n", "r"), "VSS", ("clk_n", "clk_delay_n"), "fall_stack", "VSS", "clk_delay"]
    return {"p": Row("p", p), "n": Row("n", n)}


def route(drawing, placement):
    x = placement.x
    verticals = []
    tracks = []

    def at(kind, gap, side=None):
        position, ys, net = placement.contact(kind, gap, side)
        return position, ys[0]

    def via(net, point):
        """A via on a diffusion contact with metal1 enough for M1.d, clear of the r line below the nmos row."""
        if point[1] > template.HEIGHT // 2:
            y = point[1] + 15
            wire.via1(drawing, point[0], y, net)
            drawing.box("Metal1", point[0] - 160, y - 145, point[0] + 160, y + 145, net)
        else:
            y = N_VIA
            wire.via1(drawing, point[0], y, net, vertical_m1=False)
            drawing.box("Metal1", point[0] - 130, 420, point[0] + 130, 780, net)
        return point[0], y

    def metal1(net, points):
        wire.path(drawing, "Metal1", net, points)

    def metal2(net, points):
        wire.path(drawing, "Metal2", net, points)

    def vertical(net, position, y0, y1):
        metal1(net, [(position, y0), (position, y1)])
        verticals.append((net, position, min(y0, y1), max(y0, y1)))

    def drop(net, kind, gap, track, side=None):
        """Metal1 from a diffusion contact straight to a track."""
        point = at(kind, gap, side)
        vertical(net, point[0], point[1], track)
        return point[0]

    def strap(net, gap, side=None):
        """Join the pmos and nmos drains at one gap through metal2."""
        metal2(net, [via(net, at("n", gap, side)), via(net, at("p", gap, side))])

    def plane(net, gap, side, drains):
        """The nmos drain strapped up to metal2 over the pmos row, which joins the pmos drains."""
        bottom = via(net, at("n", gap, side))
        tops = [via(net, at("p", index)) for index in drains]
        ends = [bottom[0], *[top[0] for top in tops]]
        metal2(net, [bottom, (bottom[0], tops[0][1])])
        metal2(net, [(min(ends), tops[0][1]), (max(ends), tops[0][1])])

    def jumper(net, left, right):
        """Metal2 over the nmos row between two contacts of a stack's inner node."""
        metal2(net, [via(net, at("n", *left)), via(net, at("n", *right))])

    def pin(net, position, y):
        drawing.box("Metal1", position - PIN // 2, y - PIN // 2, position + PIN // 2, y + PIN // 2, net)
        drawing.pin("Metal1", position - PIN // 2, y - PIN // 2, position + PIN // 2, y + PIN // 2, net)

    def run(net, y, *ends):
        """A track between drains, splits and gate contacts; a gate contact is ("gate", column)."""
        tracks.append((net, y, ends))

    # rails
    for found in placement.contacts.values():
        for position, ys, net in (found.values() if isinstance(found, dict) else [found]):
            if net == "VDD":
                metal1(net, [(position, ys[0]), (position, template.VDD_RAIL[0])])
            elif net == "VSS":
                metal1(net, [(position, ys[-1]), (position, template.RAIL[1])])

    stack.join_columns(drawing, placement)

    # qb: out at the left edge, to the keeper on T5, the rise stack on T1 and the qd inverter on T0
    edge = at("n", 0)[0]
    vertical("qb", edge, at("n", 0)[1], at("p", 0)[1])
    split = at("p", 7)[0] + 140
    vertical("qb", split, T0, T1)
    run("qb", T5, edge, ("gate", 2))
    run("qb", T1, ("gate", 2), ("gate", 6), split)
    run("qb", T0, split, ("gate", 11))

    # s: the stack end strapped to the pull-ups over the pmos row, and on T0 to the output and s_b gates
    plane("s", 5, "right", [6, 9])
    run("s", T0, ("gate", 1), ("gate", 4), drop("s", "n", 5, T0, "right"))

    # s_b to the rise hold on T5
    strap("s_b", 5, "left")
    run("s_b", T5, drop("s_b", "p", 5, T5, "left"), ("gate", 7))

    # rise_pu on T5 and rise_2 on metal2
    run("rise_pu", T5, drop("rise_pu", "p", 8, T5), drop("rise_pu", "p", 10, T5, "left"))
    jumper("rise_2", (7,), (10, "left"))

    # D: the pin in the pmos row between the rise stack and the data inverter, down to T5
    position = wire.snap((at("p", 10, "left")[0] + at("p", 10, "right")[0]) / 2)
    pin("D", position, 3000 + PIN // 2)
    vertical("D", position, 3000, T5)
    run("D", T5, position, ("gate", 10))
    # the two D gates are joined below the nmos row
    top = template.N_BOTTOM - rules.POLY_ACTIVE_SPACE - 10
    drawing.box("GatPoly", x[9] - rules.POLY_WIDTH // 2, top - rules.POLY_WIDTH, x[10] + rules.POLY_WIDTH // 2, top, "D")
    for index in (9, 10):
        drawing.box("GatPoly", x[index] - rules.POLY_WIDTH // 2, top - rules.POLY_WIDTH, x[index] + rules.POLY_WIDTH // 2,
                    template.N_BOTTOM, "D")

    # data_n to the fall stack on T5, with its gate contact left of the fall_pu drop
    strap("data_n", 11, "left")
    run("data_n", T5, drop("data_n", "p", 11, T5, "left"), ("gate", 12))

    # qd to the fall stack on T0, then T1
    strap("qd", 12, "left")
    split = at("p", 14)[0] + 140
    vertical("qd", split, T0, T1)
    run("qd", T0, drop("qd", "n", 12, T0, "left"), split)
    run("qd", T1, split, ("gate", 15))

    # fall_pu on T5 and fall_2 on metal2
    run("fall_pu", T5, drop("fall_pu", "p", 12, T5, "right"), drop("fall_pu", "p", 14, T5))
    jumper("fall_2", (12, "right"), (15,))

    # fall_n: the stack end strapped to the pull-ups over the pmos row, and on T0 to the r inverter
    plane("fall_n", 17, "left", [13, 16])
    run("fall_n", T0, drop("fall_n", "n", 17, T0, "left"), ("gate", 17))

    # r to the fall hold on T5, and to the output on the metal2 line under the nmos row
    strap("r", 17, "right")
    run("r", T5, ("gate", 14), drop("r", "p", 17, T5, "right"))
    drain = at("n", 17, "right")[0]
    landing = at("n", 3)[0] + rules.M2_WIDTH + rules.M2_SPACE
    metal2("r", [(drain, N_VIA), (drain, R_LINE), (landing, R_LINE), (landing, R_LANDING)])
    wire.via1(drawing, landing, R_LANDING, "r", vertical_m1=False)
    drawing.box("Metal1", landing - 145, T2 - rules.M1_WIDTH // 2, landing + 145, R_LANDING + 155, "r")
    run("r", T2, ("gate", 3), landing)

    # clk_delay_n to both stacks, T4 then T1
    strap("clk_delay_n", 19, "right")
    run("clk_delay_n", T4, ("gate", 13), drop("clk_delay_n", "n", 19, T4, "right"))
    run("clk_delay_n", T1, ("gate", 8), ("gate", 13))

    # clk_n to the first stage on T5, clk_delay back to the second stage on T3
    strap("clk_n", 19, "left")
    run("clk_n", T5, drop("clk_n", "p", 19, T5, "left"), ("gate", 20), ("gate", 21))
    strap("clk_delay", 22)
    run("clk_delay", T3, ("gate", 19), ("gate", 20), drop("clk_delay", "n", 22, T3))

    # CLK: the pin on T2 beside the clock inverter, T3 across the rise stack. It steps down to T2 past the
    # clk_delay_n contact of the fall stack, so that the two clocks do not run side by side on T3 and T4.
    pin("CLK", x[18] - 340, T2)
    step = x[14] - 100
    vertical("CLK", step, T2, T3)
    run("CLK", T2, step, ("gate", 16), ("gate", 18))
    run("CLK", T3, ("gate", 5), step)

    # Q: both drains to metal2 at T2, to the qb gate and the pin beside it
    top, bottom = via("Q", at("p", 2)), via("Q", at("n", 3))
    landing = x[0] + 225
    metal2("Q", [top, (top[0], T2)])
    metal2("Q", [bottom, (bottom[0], T2)])
    metal2("Q", [(landing, T2), (bottom[0], T2)])
    wire.via1(drawing, landing, T2, "Q", vertical_m1=False)
    pin("Q", landing, T2)
    run("Q", T2, ("gate", 0), landing)

    # gate contacts, each moved along its track away from the drain metal beside its column and from the
    # taller diffusion of a neighbour
    def contact(index, y, net):
        offset = 0
        for other, position, low, high in verticals:
            distance = position - x[index]
            if other != net and low - rules.M1_WIDTH < y < high + rules.M1_WIDTH and abs(distance) < CLEARANCE:
                offset += -(CLEARANCE - abs(distance)) if distance > 0 else CLEARANCE - abs(distance)
        offset += NUDGE.get((index, y), 0)
        return x[index] + rules.GRID * round(offset / rules.GRID)

    placed, owners = {}, {}
    for net, y, ends in tracks:
        points = []
        for end in ends:
            if isinstance(end, tuple):
                owners[end[1], y] = net
                position = placed.setdefault((end[1], y), contact(end[1], y, net))
                points.append(position)
            else:
                points.append(end)
        wire.track(drawing, net, y, min(points), max(points))
    pads = {}
    for (index, y), position in placed.items():
        column = placement.columns[index]
        net = owners[index, y]
        wire.gate_contact(drawing, x[index], y, net, position - x[index])
        pads.setdefault(index, []).append(y)
        # a column whose two gates differ takes its poly from the channel to the pad
        if column.p.net != column.n.net:
            half = rules.POLY_WIDTH // 2
            if net == column.n.net:
                drawing.box("GatPoly", x[index] - half, placement.channel("n", index)[1], x[index] + half, y, net)
            else:
                drawing.box("GatPoly", x[index] - half, y, x[index] + half, placement.channel("p", index)[0], net)
    # pads on neighbouring tracks of one column are joined where they face each other, so that no notch opens
    half = rules.CONT // 2 + rules.CONT_POLY_ENCLOSURE
    for index, ys in pads.items():
        ys = sorted(ys)
        for low, high in zip(ys, ys[1:]):
            left = max(placed[index, low], placed[index, high]) - half
            right = min(placed[index, low], placed[index, high]) + half
            if high - low < 2 * half + rules.POLY_SPACE and right > left:
                drawing.box("GatPoly", left, low + half, right, high - half, owners[index, low])


def build(name="CP3L_X1"):
    drawing = wire.Drawing(name)
    placement = stack.place(columns(), rows(), keep=set(PORTS), spread=SPREAD)
    template.draw(drawing, placement.width)
    stack.draw(drawing, placement)
    route(drawing, placement)
    return drawing, placement
