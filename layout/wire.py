import collections
import importlib.util
import pathlib

import gdsfactory as gf
import yaml
from gdsfactory.technology import LayerMap

from . import rules

LAYERS = {
    "Activ": "Activdrawing",
    "GatPoly": "GatPolydrawing",
    "Cont": "Contdrawing",
    "Metal1": "Metal1drawing",
    "Metal1.pin": "Metal1pin",
    "Metal1.text": "Metal1text",
    "Via1": "Via1drawing",
    "Metal2": "Metal2drawing",
    "NWell": "NWelldrawing",
    "pSD": "pSDdrawing",
    "prBoundary": "prBoundaryboundary",
}


def layer_map():
    """The kit's layer numbers, read from ihp-gdsfactory's layers.yaml.

    The file is read without importing the package, whose import needs packages that the
    project does not install.
    """
    spec = importlib.util.find_spec("ihp")
    if spec is None or not spec.submodule_search_locations:
        raise RuntimeError("ihp-gdsfactory is not installed")
    views = yaml.safe_load((pathlib.Path(spec.submodule_search_locations[0]) / "layers.yaml").read_text())["LayerViews"]
    return {name: tuple(view["layer"]) for name, view in views.items() if "layer" in view}


def activate():
    numbers = layer_map()
    layers = type("Sg13g2Layers", (LayerMap,), {"__annotations__": {name: tuple for name in numbers}, **numbers})
    gf.Pdk(name="ppl_sg13g2", layers=layers).activate()
    return numbers


def snap(value):
    return rules.GRID * round(value / rules.GRID)


class Drawing:
    """Boxes by layer in nm, each with the net it belongs to where that is known."""

    def __init__(self, name):
        self.name = name
        self.boxes = collections.defaultdict(list)
        self.labels = []

    def box(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty {layer} box ({x0}, {y0}, {x1}, {y1}) in {self.name}")
        for value in (x0, y0, x1, y1):
            if value % rules.GRID:
                raise ValueError(f"{layer} box ({x0}, {y0}, {x1}, {y1}) in {self.name} is off the {rules.GRID} nm grid")
        self.boxes[layer].append(((x0, y0, x1, y1), net))

    def pin(self, layer, x0, y0, x1, y1, net):
        self.box(f"{layer}.pin", x0, y0, x1, y1, net)
        self.labels.append((f"{layer}.text", net, snap((x0 + x1) / 2), snap((y0 + y1) / 2)))

    def component(self):
        numbers = activate()
        component = gf.Component(name=self.name)
        for layer in sorted(self.boxes):
            number = numbers[LAYERS[layer]]
            for polygon in sorted(region(self.boxes[layer]).each(), key=lambda shape: (shape.bbox().left, shape.bbox().bottom)):
                component.add_polygon([(point.x / 1000, point.y / 1000) for point in polygon.each_point_hull()], layer=number)
        for layer, text, x, y in sorted(self.labels):
            component.add_label(text, position=(x / 1000, y / 1000), layer=numbers[LAYERS[layer]])
        return component


def region(boxes):
    """The merged shapes of (box, net) pairs."""
    merged = gf.kdb.Region()
    for (x0, y0, x1, y1), _ in boxes:
        merged.insert(gf.kdb.Box(x0, y0, x1, y1))
    return merged.merged()


def path(drawing, layer, net, points, width=None):
    """A Manhattan wire through `points`, each segment extended by half its width at both ends."""
    width = width or {"Metal1": rules.M1_WIDTH, "Metal2": rules.M2_WIDTH, "GatPoly": rules.POLY_WIDTH}[layer]
    half = width // 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"{layer} wire of {net} in {drawing.name} bends off the axes at ({x0}, {y0}) to ({x1}, {y1})")
        drawing.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half, net)


def poly_contact(drawing, x, y, net):
    """A contact on a poly pad, with its Metal1 end caps along the horizontal track."""
    pad = rules.CONT // 2 + rules.CONT_POLY_ENCLOSURE
    drawing.box("GatPoly", x - pad, y - pad, x + pad, y + pad, net)
    half = rules.CONT // 2
    drawing.box("Cont", x - half, y - half, x + half, y + half, net)
    cap = half + rules.M1_ENDCAP
    drawing.box("Metal1", x - cap, y - half, x + cap, y + half, net)


def gate_contact(drawing, column_x, y, net, offset=0):
    """A poly contact on a track, `offset` from its gate column, with a poly stub where the pad misses the column."""
    half_pad = rules.CONT // 2 + rules.CONT_POLY_ENCLOSURE
    if abs(offset) > half_pad - rules.GATE_LENGTH // 2:
        half = rules.POLY_WIDTH // 2
        drawing.box("GatPoly", min(column_x, column_x + offset) - half, y - half, max(column_x, column_x + offset) + half, y + half, net)
    poly_contact(drawing, column_x + offset, y, net)


def track(drawing, net, y, x0, x1):
    path(drawing, "Metal1", net, [(x0, y), (x1, y)])


def via1(drawing, x, y, net, vertical_m1=True):
    """A via with its end caps along the wires: metal2 always vertical, metal1 either way."""
    half = rules.VIA1 // 2
    drawing.box("Via1", x - half, y - half, x + half, y + half, net)
    for layer, cap, side, vertical in (("Metal1", rules.VIA1_M1_ENDCAP, rules.VIA1_M1_ENCLOSURE, vertical_m1),
                                       ("Metal2", rules.VIA1_M2_ENDCAP, rules.VIA1_M2_ENCLOSURE, True)):
        along, across = half + cap, half + side
        if vertical:
            drawing.box(layer, x - across, y - along, x + across, y + along, net)
        else:
            drawing.box(layer, x - along, y - across, x + along, y + across, net)
