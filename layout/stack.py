import dataclasses

from . import rules, template, wire

HALF_GATE = rules.GATE_LENGTH // 2


@dataclasses.dataclass(frozen=True)
class Gate:
    net: str
    width: int


@dataclasses.dataclass(frozen=True)
class Column:
    p: Gate
    n: Gate


@dataclasses.dataclass
class Row:
    """The diffusion of one device row: a net at each gap between columns and at both ends.

    A gap holds a net name where the diffusion is shared, and a pair (left, right) where one
    strip ends and the next begins.
    """

    kind: str
    gaps: list


@dataclasses.dataclass
class Placement:
    columns: list
    rows: dict
    x: list = dataclasses.field(default_factory=list)
    contacts: dict = dataclasses.field(default_factory=dict)
    width: int = 0

    def gate(self, kind, index):
        column = self.columns[index]
        return column.p if kind == "p" else column.n

    def channel(self, kind, index):
        """The y span of a gate's channel."""
        width = self.gate(kind, index).width
        return (template.P_TOP - width, template.P_TOP) if kind == "p" else (template.N_BOTTOM, template.N_BOTTOM + width)

    def contact(self, kind, gap, side=None):
        """(x, [y, ...], net) of the contacts at a gap; `side` picks a strip end at a break."""
        found = self.contacts[kind, gap]
        if isinstance(found, dict):
            if side is None:
                raise KeyError(f"gap {gap} of the {kind} row is a break: name the side")
            return found[side]
        return found


def _side_space(width):
    return rules.CONT_GATE_SPACE if width >= rules.CONT_ACTIVE else rules.NARROW_CONT_GATE


def _pitch(row, gap, left, right, internal):
    """Centre distance needed between two columns by one row without a break there."""
    entry = row.gaps[gap]
    if entry in internal:
        if left.width != right.width:
            raise ValueError(f"series node {entry} joins gates of {left.width} and {right.width} nm")
        return rules.GATE_LENGTH + rules.POLY_SPACE
    return HALF_GATE + _side_space(left.width) + rules.CONT + _side_space(right.width) + HALF_GATE


def _end_space(gate):
    return rules.CONT_ACTIVE_ENCLOSURE + rules.CONT + _side_space(gate.width) + HALF_GATE


def internal_nets(rows, keep):
    """Diffusion nets that only join two gates of one stack, and so take no contact."""
    count = {}
    for row in rows.values():
        for entry in row.gaps:
            for net in entry if isinstance(entry, tuple) else (entry,):
                count[net] = count.get(net, 0) + 1
    return {net for net, number in count.items() if number == 1 and net not in keep}


def place(columns, rows, keep, spread=None):
    """Column positions and contacts; `spread` widens the pitch at named gaps, to make room for a pin between the rows' contacts."""
    spread = spread or {}
    internal = internal_nets(rows, keep)
    for row in rows.values():
        if len(row.gaps) != len(columns) + 1:
            raise ValueError(f"the {row.kind} row has {len(row.gaps)} gaps for {len(columns)} columns")
        for end in (row.gaps[0], row.gaps[-1]):
            if isinstance(end, tuple) or end in internal:
                raise ValueError(f"the {row.kind} row must end in a contacted net, not {end}")
    placement = Placement(columns, rows)
    x = template.ACTIVE_MARGIN + max(_end_space(placement.gate(kind, 0)) for kind in rows)
    placement.x.append(x)
    for gap in range(1, len(columns)):
        breaks = [kind for kind, row in rows.items() if isinstance(row.gaps[gap], tuple)]
        pitches = [_pitch(row, gap, placement.gate(kind, gap - 1), placement.gate(kind, gap), internal)
                   for kind, row in rows.items() if kind not in breaks]
        # contacts at a break line up in both rows, so the widest spacing on each side sets the pitch
        if breaks:
            left = max(_side_space(placement.gate(kind, gap - 1).width) for kind in breaks)
            right = max(_side_space(placement.gate(kind, gap).width) for kind in breaks)
            pitches.append(HALF_GATE + left + 2 * (rules.CONT + rules.CONT_ACTIVE_ENCLOSURE) + rules.ACT_SPACE + right + HALF_GATE)
        x += max(pitches) + spread.get(gap, 0)
        placement.x.append(x)
    right = x + max(_end_space(placement.gate(kind, len(columns) - 1)) for kind in rows) + template.ACTIVE_MARGIN
    placement.width = -(-right // template.SITE) * template.SITE
    for kind, row in rows.items():
        _contacts(placement, kind, row, internal)
    return placement


def _contact_rows(height, base, kind):
    """Contact centres across a diffusion of `height`, from the rail side.

    The nmos row takes as many as fit at the Cnt.b pitch. The pmos row takes one, so that the
    top routing track passes under every pmos drain.
    """
    if kind == "p":
        return [base - rules.CONT_ACTIVE // 2]
    usable = height - 2 * rules.CONT_ACTIVE_ENCLOSURE
    count = max(1, (usable + rules.CONT_SPACE) // (rules.CONT + rules.CONT_SPACE))
    first = rules.CONT_ACTIVE // 2
    return [base + first + index * (rules.CONT + rules.CONT_SPACE) for index in range(count)]


def _contacts(placement, kind, row, internal):
    base = template.N_BOTTOM if kind == "n" else template.P_TOP
    last = len(placement.columns) - 1
    for gap, entry in enumerate(row.gaps):
        left = placement.gate(kind, gap - 1) if gap > 0 else None
        right = placement.gate(kind, gap) if gap <= last else None
        if isinstance(entry, tuple):
            placement.contacts[kind, gap] = {
                "left": (_break_x(placement, gap, "left"), _contact_rows(max(left.width, rules.CONT_ACTIVE), base, kind), entry[0]),
                "right": (_break_x(placement, gap, "right"), _contact_rows(max(right.width, rules.CONT_ACTIVE), base, kind), entry[1])}
        elif entry in internal:
            continue
        else:
            if left is None:
                x = placement.x[0] - HALF_GATE - max(_side_space(placement.gate(k, 0).width) for k in placement.rows) - rules.CONT // 2
            elif right is None:
                x = placement.x[last] + HALF_GATE + max(_side_space(placement.gate(k, last).width) for k in placement.rows) + rules.CONT // 2
            else:
                low = placement.x[gap - 1] + HALF_GATE + _side_space(left.width) + rules.CONT // 2
                high = placement.x[gap] - HALF_GATE - _side_space(right.width) - rules.CONT // 2
                x = min(max((placement.x[gap - 1] + placement.x[gap]) // 2, low), high)
            height = max(rules.CONT_ACTIVE, min(gate.width for gate in (left, right) if gate))
            placement.contacts[kind, gap] = (wire.snap(x), _contact_rows(height, base, kind), entry)


def _break_x(placement, gap, side):
    """Contacts at a break line up in both rows, as far from their gates as the wider spacing asks."""
    kinds = [kind for kind, row in placement.rows.items() if isinstance(row.gaps[gap], tuple)]
    if side == "left":
        return placement.x[gap - 1] + HALF_GATE + max(_side_space(placement.gate(k, gap - 1).width) for k in kinds) + rules.CONT // 2
    return placement.x[gap] - HALF_GATE - max(_side_space(placement.gate(k, gap).width) for k in kinds) - rules.CONT // 2


def _height(kind, height):
    if kind == "n":
        return template.N_BOTTOM, template.N_BOTTOM + height
    return template.P_TOP - height, template.P_TOP


def draw(drawing, placement):
    """Diffusion, gates and diffusion contacts of both rows."""
    for kind in placement.rows:
        _draw_row(drawing, placement, kind)


def _draw_row(drawing, placement, kind):
    for index, x in enumerate(placement.x):
        gate = placement.gate(kind, index)
        y0, y1 = placement.channel(kind, index)
        drawing.box("Activ", x - HALF_GATE, y0, x + HALF_GATE, y1)
        drawing.box("GatPoly", x - HALF_GATE, y0 - rules.POLY_ENDCAP, x + HALF_GATE, y1 + rules.POLY_ENDCAP, gate.net)
    for gap in range(len(placement.rows[kind].gaps)):
        for side in _sides(placement, kind, gap):
            for box in _gap_boxes(placement, kind, gap, side):
                drawing.box("Activ", *box)
            if (kind, gap) in placement.contacts:
                _contact_strip(drawing, *placement.contact(kind, gap, side))


def _ends(placement, kind, gap):
    """The gates on the left and right of a gap, each with its edge towards the gap, or None at a row end."""
    last = len(placement.columns) - 1
    left = (placement.gate(kind, gap - 1), placement.x[gap - 1] + HALF_GATE) if gap > 0 else None
    right = (placement.gate(kind, gap), placement.x[gap] - HALF_GATE) if gap <= last else None
    return left, right


def _sides(placement, kind, gap):
    """The strip ends at a break or a row end, by side; a single None where the diffusion runs through."""
    left, right = _ends(placement, kind, gap)
    if isinstance(placement.rows[kind].gaps[gap], tuple):
        return ["left", "right"]
    if left is None:
        return ["right"]
    if right is None:
        return ["left"]
    return [None]


def _gap_boxes(placement, kind, gap, side):
    """The diffusion at a gap: the strip end on `side`, or the region that both gates share."""
    left, right = _ends(placement, kind, gap)
    if side is not None:
        own, direction = (left, 1) if side == "left" else (right, -1)
        x = placement.contact(kind, gap, side if isinstance(placement.rows[kind].gaps[gap], tuple) else None)[0]
        far = x + direction * (rules.CONT // 2 + rules.CONT_ACTIVE_ENCLOSURE)
        return _region_boxes(kind, own[1], own[0].width, far, None)
    if (kind, gap) not in placement.contacts:
        return [(left[1], _height(kind, left[0].width)[0], right[1], _height(kind, left[0].width)[1])]
    return _region_boxes(kind, left[1], left[0].width, right[1], right[0].width)


def _region_boxes(kind, start, start_width, end, end_width):
    """Diffusion between a gate edge at `start` and a gate edge or strip end at `end`.

    The diffusion is as tall as the taller gate, and at least a contact's height; next to a
    shorter gate it keeps that gate's width for Gat.d, so the step clears the gate's end cap.
    """
    widths = [start_width] + ([end_width] if end_width is not None else [])
    tall = max(rules.CONT_ACTIVE, *widths)
    direction = 1 if end > start else -1
    inner_start = start
    inner_end = end
    boxes = []
    if start_width < tall:
        inner_start = start + direction * rules.POLY_ACTIVE_SPACE
        boxes.append((start, _height(kind, start_width)[0], inner_start, _height(kind, start_width)[1]))
    if end_width is not None and end_width < tall:
        inner_end = end - direction * rules.POLY_ACTIVE_SPACE
        boxes.append((inner_end, _height(kind, end_width)[0], end, _height(kind, end_width)[1]))
    boxes.append((inner_start, _height(kind, tall)[0], inner_end, _height(kind, tall)[1]))
    return [(min(x0, x1), y0, max(x0, x1), y1) for x0, y0, x1, y1 in boxes]


def diffusion(placement, kind, gap, side):
    """(area, perimeter) in nm2 and nm of the diffusion at a gap, as drawn, on `side` of it.

    A region shared by two gates is split evenly between them. The perimeter leaves out the
    gate edges and then takes the device's own width once, as the extractor counts it.
    """
    left, right = _ends(placement, kind, gap)
    own = left if side == "left" else right
    if _sides(placement, kind, gap) == [None]:
        boxes, share, edges = _gap_boxes(placement, kind, gap, None), 2, left[0].width + right[0].width
    else:
        boxes, share, edges = _gap_boxes(placement, kind, gap, side), 1, own[0].width
    merged = wire.region([(box, None) for box in boxes])
    area = sum(polygon.area() for polygon in merged.each())
    perimeter = sum(polygon.perimeter() for polygon in merged.each()) - edges
    return area / share, perimeter / share + own[0].width


def _contact_strip(drawing, x, ys, net):
    half = rules.CONT // 2
    for y in ys:
        drawing.box("Cont", x - half, y - half, x + half, y + half, net)
    cap = half + rules.M1_ENDCAP
    drawing.box("Metal1", x - half, min(ys) - cap, x + half, max(ys) + cap, net)


def join_columns(drawing, placement):
    """Run the poly of every column whose two gates share a net straight across the channel."""
    for index, column in enumerate(placement.columns):
        if column.p.net != column.n.net:
            continue
        x = placement.x[index]
        bottom = placement.channel("n", index)[1]
        top = placement.channel("p", index)[0]
        drawing.box("GatPoly", x - HALF_GATE, bottom, x + HALF_GATE, top, column.p.net)
