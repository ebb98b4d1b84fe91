from . import stack

MODELS = {"p": ("sg13_lv_pmos", "VDD"), "n": ("sg13_lv_nmos", "VSS")}


def _um(nm):
    return f"{nm / 1000:g}u"


def _area(nm2):
    return f"{nm2 / 1e6:.6g}p"


def _terminal(row, gap, side):
    entry = row.gaps[gap]
    if isinstance(entry, tuple):
        return entry[0] if side == "left" else entry[1]
    return entry


def write(name, placement, ports, generator):
    """The transistor netlist of a placement, with the diffusion of each device as drawn."""
    lines = [f"* {name}, written by {generator} from its column list", f".subckt {name} {' '.join(ports)}"]
    for kind in ("p", "n"):
        model, bulk = MODELS[kind]
        row = placement.rows[kind]
        for index in range(len(placement.columns)):
            gate = placement.gate(kind, index)
            drain, source = _terminal(row, index, "right"), _terminal(row, index + 1, "left")
            ad, pd = stack.diffusion(placement, kind, index, "right")
            as_, ps = stack.diffusion(placement, kind, index + 1, "left")
            lines.append(f"X{kind.upper()}{index} {drain} {gate.net} {source} {bulk} {model} w={_um(gate.width)} l=0.13u "
                         f"ad={_area(ad)} pd={_um(pd)} as={_area(as_)} ps={_um(ps)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
