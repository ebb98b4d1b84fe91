from .. import rules, stack, template, wire
from ..stack import Column, Gate, Row

PORTS = ("Q", "D", "P", "PN", "VDD", "VSS")
DIRECTIONS = {"Q": "OUTPUT", "D": "INPUT", "P": "INPUT", "PN": "INPUT"}

# horizontal metal1 tracks across the channel. Each transmission gate has its two halves in one
# column with the poly cut between the rows, so qd_n on T2 takes one half of each and qd the others.
T0, T1, T2, T3, T4 = 1090, 1460, 1830, 2175, 2545
PIN = 330
# diffusion vias stay inside the band that the bank leaves between its P and PN lines
P_VIA = 3110
N_VIA = 660


def columns():
    g = Gate
    return [
        # qd_n and qd inverters
        Column(g("qd", 300), g("qd", 150)),
        Column(g("qb", 300), g("qb", 150)),
        # fall gate, both pulse keepers, rise gate
        Column(g("qd_n", 500), g("qd", 500)),
        Column(g("qd", 150), g("qd", 150)),
        Column(g("qd", 500), g("qd_n", 500)),
        # r, a nor of fall_in_n and D
        Column(g("fall_in_n", 500), g("fall_in_n", 300)),
        Column(g("D", 500), g("D", 300)),
        # s, a nand of D and rise_in
        Column(g("D", 300), g("D", 500)),
        Column(g("rise_in", 300), g("rise_in", 500)),
        # output, keeper and qb
        Column(g("s", 1120), g("s", 150)),
        Column(g("qb", 150), g("qb", 150)),
        Column(g("r", 150), g("r", 740)),
        Column(g("Q", 500), g("Q", 300)),
    ]


def rows():
    p = ["qd_n", "VDD", ("qd", "PN"), "fall_in_n", ("VDD", "rise_in"), ("P", "r"), "fall_stack", "VDD",
         "s", "VDD", "Q", "keep_up", "VDD", "qb"]
    n = ["qd_n", "VSS", ("qd", "PN"), ("fall_in_n", "VSS"), "rise_in", ("P", "VSS"), "r", "VSS",
         "rise_stack", ("s", "VSS"), "keep_down", "Q", "VSS", "qb"]
    return {"p": Row("p", p), "n": Row("n", n)}


def taps(placement):
    """Where the bank lands its via on P and PN, on the strap's own via inside each pin."""
    return {"P": (placement.contact("p", 5, "left")[0], P_VIA), "PN": (placement.contact("n", 2, "right")[0], N_VIA)}


def route(drawing, placement):
    x = placement.x
    half = rules.POLY_WIDTH // 2

    def at(kind, gap, side=None):
        position, ys, net = placement.contact(kind, gap, side)
        return position, ys[0]

    def gate(index, y, offset=0):
        wire.gate_contact(drawing, x[index], y, placement.columns[index].n.net, offset)

    def split_gate(index, kind, y):
        """A contact on one half of a column whose gates differ, with poly from that gate to the track."""
        net = placement.gate(kind, index).net
        low, high = placement.channel(kind, index)
        end = high + rules.POLY_ENDCAP if kind == "n" else low - rules.POLY_ENDCAP
        drawing.box("GatPoly", x[index] - half, min(end, y), x[index] + half, max(end, y), net)
        wire.gate_contact(drawing, x[index], y, net)

    def bridge(first, second, net):
        """Poly across the channel just above the nmos end caps, from one column to another."""
        low = max(placement.channel("n", index)[1] for index in (first, second)) + rules.POLY_ENDCAP
        drawing.box("GatPoly", x[first] - half, low, x[second] + half, low + rules.POLY_WIDTH, net)

    def via(net, point):
        """A via on a diffusion contact, inside the band, with metal1 enough for M1.d."""
        y = P_VIA if point[1] > template.HEIGHT // 2 else N_VIA
        wire.via1(drawing, point[0], y, net)
        drawing.box("Metal1", point[0] - 160, y - 145, point[0] + 160, y + 145, net)
        return point[0], y

    def track_via(net, position, y):
        wire.via1(drawing, position, y, net, vertical_m1=False)

    def metal1(net, points):
        wire.path(drawing, "Metal1", net, points)

    def metal2(net, points):
        wire.path(drawing, "Metal2", net, points)

    def pin(net, cx, cy):
        x0, y0 = cx - PIN // 2, cy - PIN // 2
        drawing.box("Metal1", x0, y0, x0 + PIN, y0 + PIN, net)
        drawing.pin("Metal1", x0, y0, x0 + PIN, y0 + PIN, net)

    # rails
    for found in placement.contacts.values():
        for position, ys, net in (found.values() if isinstance(found, dict) else [found]):
            if net == "VDD":
                metal1(net, [(position, ys[0]), (position, template.VDD_RAIL[0])])
            elif net == "VSS":
                metal1(net, [(position, ys[-1]), (position, template.RAIL[1])])

    stack.join_columns(drawing, placement)

    # qd_n: the inverter at the cell edge, out to both transmission gates
    top, bottom = at("p", 0), at("n", 0)
    metal1("qd_n", [bottom, top])
    split_gate(2, "p", T2)
    split_gate(4, "n", T2)
    wire.track(drawing, "qd_n", T2, top[0], x[4])

    # qd: the fall gate's nmos half joins the keeper column in poly
    top, bottom = at("p", 2, "left"), at("n", 2, "left")
    metal2("qd", [via("qd", bottom), via("qd", top)])
    metal1("qd", [top, (top[0], T4)])
    bridge(2, 3, "qd")
    gate(0, T4, 110)
    gate(3, T4)
    split_gate(4, "p", T4)
    wire.track(drawing, "qd", T4, x[0] + 110, x[4])

    # PN and P straps, each pinned around the via that the bank lands on
    for net, gap, side in (("PN", 2, "right"), ("P", 5, "left")):
        top, bottom = via(net, at("p", gap, side)), via(net, at("n", gap, side))
        metal2(net, [bottom, top])
        pin(net, *taps(placement)[net])

    # fall_in_n: the nmos end rises to T0, the pmos drain comes down on metal2
    bottom, top = at("n", 3, "left"), at("p", 3)
    metal1("fall_in_n", [bottom, (bottom[0], T0)])
    top = via("fall_in_n", top)
    metal2("fall_in_n", [top, (top[0], T2), (bottom[0], T2), (bottom[0], T0)])
    track_via("fall_in_n", bottom[0], T0)
    gate(5, T0, -70)
    wire.track(drawing, "fall_in_n", T0, bottom[0], x[5] - 70)

    # rise_in: metal2 from both ends, dropped on T1 at the nmos end
    top, bottom = via("rise_in", at("p", 4, "right")), via("rise_in", at("n", 4))
    metal2("rise_in", [top, (top[0], T2), (bottom[0], T2), bottom])
    track_via("rise_in", bottom[0], T1)
    gate(8, T1)
    wire.track(drawing, "rise_in", T1, bottom[0], x[8])

    # r: the pmos drain down to T4, the nmos drain up on metal2
    top, bottom = at("p", 5, "right"), via("r", at("n", 6))
    metal1("r", [top, (top[0], T4)])
    metal2("r", [bottom, (bottom[0], T4)])
    track_via("r", bottom[0], T4)
    gate(11, T4, 60)
    wire.track(drawing, "r", T4, top[0], x[11] + 60)

    # D: pin over the nand stack, one contact on the nor column, and poly across to the nand column
    drop = (at("n", 7)[0] + at("n", 9, "left")[0]) // 2
    pin("D", drop, N_VIA)
    metal1("D", [(drop, N_VIA), (drop, T0)])
    gate(6, T0, -100)
    wire.track(drawing, "D", T0, x[6] - 100, drop)
    bridge(6, 7, "D")

    # s: the nmos end up to T0, the pmos drain across on metal2
    top, bottom = via("s", at("p", 8)), at("n", 9, "left")
    metal1("s", [bottom, (bottom[0], T0)])
    metal2("s", [top, (top[0], T2), (bottom[0], T2), (bottom[0], T0)])
    track_via("s", bottom[0], T0)
    gate(9, T0)
    wire.track(drawing, "s", T0, bottom[0], x[9])

    # Q: pin beside the output nmos drain, the pmos drain down on metal2 to T1
    top, bottom = via("Q", at("p", 10)), at("n", 11)
    metal2("Q", [top, (top[0], T1)])
    track_via("Q", top[0], T1)
    metal1("Q", [bottom, (bottom[0], T1)])
    gate(12, T1, -135)
    wire.track(drawing, "Q", T1, top[0], x[12] - 135)
    pin("Q", bottom[0], N_VIA)

    # qb: the inverter at the cell edge, back to the keeper and across the cell to the qd inverter
    top, bottom = at("p", 13), at("n", 13)
    metal1("qb", [bottom, top])
    gate(10, T3, 100)
    gate(1, T3, 40)
    wire.track(drawing, "qb", T3, x[1] + 40, top[0])


def build(name="CSP3L_X1"):
    drawing = wire.Drawing(name)
    placement = stack.place(columns(), rows(), keep=set(PORTS))
    template.draw(drawing, placement.width)
    stack.draw(drawing, placement)
    route(drawing, placement)
    return drawing, placement
