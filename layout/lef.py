import gdsfactory as gf

from . import template
from .wire import region as _region

DIRECTIONS = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
HEADER = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'


def _um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def _rectangles(region):
    """The merged shapes of a region cut into rectangles, in a fixed order."""
    found = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(gf.kdb.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if piece.area() != box.area():
                raise ValueError(f"a metal shape at {box} is not rectilinear")
            found.append((box.left, box.bottom, box.right, box.top))
    return sorted(found, key=lambda box: (box[1], box[0], box[3], box[2]))


def _area(region):
    return sum(polygon.area() for polygon in region.each())


def antenna(drawing):
    """Gate area and drain area of each net, in um^2, from the drawn activ, poly and contacts."""
    active = _region(drawing.boxes["Activ"])
    poly = _region(drawing.boxes["GatPoly"])
    gates, drains = {}, {}
    for net in {net for _, net in drawing.boxes["GatPoly"] if net}:
        area = _area(active & _region([box for box in drawing.boxes["GatPoly"] if box[1] == net]))
        if area:
            gates[net] = area / 1e6
    diffusion = active - poly
    for piece in diffusion.each():
        for box, net in drawing.boxes["Cont"]:
            if net and piece.inside(gf.kdb.Point((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)):
                drains[net] = drains.get(net, 0) + piece.area() / 1e6
                break
    return gates, drains


def write(drawing, ports, directions, width):
    """The LEF abstract of a drawn row cell: pins from each port's metal1, everything else as obstruction."""
    gates, drains = antenna(drawing)
    metal1 = drawing.boxes["Metal1"]
    lines = [f"MACRO {drawing.name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {drawing.name} 0 0 ;",
             f"  SIZE {_um(width)} BY {_um(template.HEIGHT)} ;", "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    labelled = {text for _, text, _, _ in drawing.labels}
    for port in ports:
        if port not in labelled:
            raise ValueError(f"{drawing.name} has no label for port {port}")
        direction, use = DIRECTIONS[port] if port in DIRECTIONS else (directions[port], "SIGNAL")
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        elif direction == "INPUT":
            lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gates.get(port, 0):.4f} LAYER Metal1 ;"]
        else:
            lines.append(f"    ANTENNADIFFAREA {drains.get(port, 0):.4f} LAYER Metal1 ;")
        shapes = _rectangles(_region([box for box in metal1 if box[1] == port]))
        if not shapes:
            raise ValueError(f"{drawing.name} has no metal1 on port {port}")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {' '.join(_um(value) for value in box)} ;" for box in shapes]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for layer, boxes in (("Metal1", [box for box in metal1 if box[1] not in ports]), ("Metal2", drawing.boxes["Metal2"])):
        shapes = _rectangles(_region(boxes))
        if shapes:
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      RECT {' '.join(_um(value) for value in box)} ;" for box in shapes]
    lines += ["  END", f"END {drawing.name}"]
    return "\n".join(lines) + "\n"


def library(macros, generator):
    return f"# written by {generator}\n" + HEADER + "\n" + "\n".join(macros) + "\nEND LIBRARY\n"
