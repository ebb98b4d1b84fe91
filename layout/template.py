from . import rules

HEIGHT = 3780
SITE = 480
RAIL = (-220, 220)
VDD_RAIL = (HEIGHT - 220, HEIGHT + 220)
TAP = (-150, 150)
VDD_TAP = (HEIGHT - 150, HEIGHT + 150)
NWELL = (1750, HEIGHT + 390)
NWELL_OVERHANG = 240
PSD_TAP = (-180, 180)
PSD_PMOS = (1760, 3600)
IMPLANT_OVERHANG = 70

# device rows: nmos grows up from N_BOTTOM, pmos grows down from P_TOP
N_BOTTOM = 500
P_TOP = 3280

# no device diffusion comes closer to the side than this
ACTIVE_MARGIN = 120


def draw(drawing, width):
    """Boundary, rails, taps, well and implants of a cell `width` nm wide."""
    if width % SITE:
        raise ValueError(f"cell width {width} nm is not a whole number of {SITE} nm sites")
    drawing.box("prBoundary", 0, 0, width, HEIGHT)
    for net, rail, tap in (("VSS", RAIL, TAP), ("VDD", VDD_RAIL, VDD_TAP)):
        drawing.box("Metal1", 0, rail[0], width, rail[1], net=net)
        drawing.pin("Metal1", 0, rail[0], width, rail[1], net)
        drawing.box("Activ", 0, tap[0], width, tap[1])
        middle = (tap[0] + tap[1]) // 2
        for x in range(SITE // 2, width, SITE):
            drawing.box("Cont", x - rules.CONT // 2, middle - rules.CONT // 2, x + rules.CONT // 2, middle + rules.CONT // 2)
    drawing.box("NWell", -NWELL_OVERHANG, NWELL[0], width + NWELL_OVERHANG, NWELL[1])
    drawing.box("pSD", -IMPLANT_OVERHANG, PSD_TAP[0], width + IMPLANT_OVERHANG, PSD_TAP[1])
    drawing.box("pSD", -IMPLANT_OVERHANG, PSD_PMOS[0], width + IMPLANT_OVERHANG, PSD_PMOS[1])
