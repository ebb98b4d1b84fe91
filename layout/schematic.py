import re

from . import stack

MODELS = {"p": ("sg13_lv_pmos", "VDD"), "n": ("sg13_lv_nmos", "VSS")}
DEVICE = re.compile(r"^(X\w+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos)((?: \w+=[^\s=]+)+)\s*$")
UNITS = {"u": 1e3, "p": 1e6}
# the schematic prints six digits, so its areas and perimeters agree with the columns to well under 1 nm2 and 1 nm
AREA_TOLERANCE = 0.5
PERIMETER_TOLERANCE = 0.5


class SchematicError(Exception):
    pass


def _terminal(row, gap, side):
    entry = row.gaps[gap]
    if isinstance(entry, tuple):
        return entry[0] if side == "left" else entry[1]
    return entry


def devices(placement):
    """Each device of the columns as (model, gate, width in nm, [(net, area in nm2, perimeter in nm)] of both ends)."""
    found = []
    for kind in ("p", "n"):
        row = placement.rows[kind]
        for index in range(len(placement.columns)):
            gate = placement.gate(kind, index)
            ends = [(_terminal(row, index, "right"), *stack.diffusion(placement, kind, index, "right")),
                    (_terminal(row, index + 1, "left"), *stack.diffusion(placement, kind, index + 1, "left"))]
            found.append((MODELS[kind][0], gate.net, gate.width, ends))
    return found


def netlist(name, placement, ports, generator):
    """The columns as a transistor netlist, for reading beside the schematic."""
    lines = [f"* {name}, written by {generator} from its column list", f".subckt {name} {' '.join(ports)}"]
    for index, (model, gate, width, ends) in enumerate(devices(placement)):
        bulk = "VDD" if model == MODELS["p"][0] else "VSS"
        (drain, ad, pd), (source, as_, ps) = ends
        lines.append(f"X{index} {drain} {gate} {source} {bulk} {model} w={width / 1000:g}u l=0.13u "
                     f"ad={ad / 1e6:.6g}p pd={pd / 1000:.6g}u as={as_ / 1e6:.6g}p ps={ps / 1000:.6g}u")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def _value(text, name, device):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([up])", text)
    if not match:
        raise SchematicError(f"{device}: {name}={text} is not a number in u or p")
    return float(match[1]) * UNITS[match[2]]


def read(text):
    """The devices of a schematic as (name, model, gate, width in nm, [(net, area, perimeter)] of drain and source)."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("*") or line.split()[0] in (".subckt", ".ends"):
            continue
        match = DEVICE.match(line)
        if not match:
            raise SchematicError(f"line {number} is not a device line: {line.strip()!r}")
        name, drain, gate, source, _, model, rest = match.groups()
        params = dict(item.split("=") for item in rest.split())
        missing = [key for key in ("w", "ad", "pd", "as", "ps") if key not in params]
        if missing:
            raise SchematicError(f"{name} has no {', '.join(missing)}")
        width = _value(params["w"], "w", name)
        ends = [(drain, _value(params["ad"], "ad", name), _value(params["pd"], "pd", name)),
                (source, _value(params["as"], "as", name), _value(params["ps"], "ps", name))]
        found.append((name, model, gate, round(width), ends))
    return found


def compare(text, placement):
    """Every difference between a schematic and the devices of the columns, with their diffusion; empty if none."""
    left = devices(placement)
    differences = []
    for name, model, gate, width, ends in read(text):
        nets = sorted(net for net, _, _ in ends)
        candidates = [index for index, (other_model, other_gate, other_width, other_ends) in enumerate(left)
                      if (other_model, other_gate, other_width) == (model, gate, width)
                      and sorted(net for net, _, _ in other_ends) == nets]
        if not candidates:
            differences.append(f"{name}: the columns have no {model} with gate {gate}, w {width} nm and ends {' '.join(nets)}")
            continue
        mine = sorted(ends)
        best = min(candidates, key=lambda index: sum(abs(a[1] - b[1]) + abs(a[2] - b[2]) for a, b in zip(mine, sorted(left[index][3]))))
        for (net, area, perimeter), (_, drawn_area, drawn_perimeter) in zip(mine, sorted(left.pop(best)[3])):
            if abs(area - drawn_area) > AREA_TOLERANCE or abs(perimeter - drawn_perimeter) > PERIMETER_TOLERANCE:
                differences.append(f"{name}: at {net} the schematic has {area:.1f} nm2 and {perimeter:.1f} nm, "
                                   f"the columns {drawn_area:.1f} nm2 and {drawn_perimeter:.1f} nm")
    for model, gate, width, ends in left:
        differences.append(f"the columns have a {model} with gate {gate}, w {width} nm and ends "
                           f"{' '.join(sorted(net for net, _, _ in ends))} that the schematic lacks")
    return differences
