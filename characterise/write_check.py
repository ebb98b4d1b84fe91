import re

from . import spice

BENCH = spice.ROOT / "benches" / "pulse_write.sp"
BENCHES = {"ff": BENCH, "ff_bank": spice.ROOT / "benches" / "pulse_write_bank.sp"}
LIMIT = 0.1
# the corners whose write the sign-off does not prove yet
CORNERS = (spice.FAST, spice.SLOW_FAST, spice.FAST_SLOW)


def corner_write(cell, corner, folder, netlist, bench):
    """q_error of the pulse write bench with the models, supply and temperature of one corner."""
    body = bench.read_text().splitlines()[1:]
    deck = "\n".join([f"pulse write of {cell.name} at {corner.name}", spice.header(corner).rstrip(), f".include {netlist}", *body]) + "\n"
    log, _ = spice.run(deck, folder, "pulse_write")
    found = re.findall(rf"^q_error\s*=\s*({spice.NUMBER})\s*$", log, re.M)
    if len(found) != 1:
        raise spice.CharacteriseError(f"{folder / 'pulse_write.sp'} printed no single q_error")
    return float(found[0])


def check(cell, folder, netlist=None, bench=BENCH):
    """q_error of the pulse write at each corner, each run in its own folder; stops the build when any corner fails."""
    netlist = netlist or cell.netlist()
    if not bench.is_file():
        raise spice.CharacteriseError(f"{bench} is missing")
    errors = {corner.name: corner_write(cell, corner, folder / corner.name, netlist, bench) for corner in CORNERS}
    failed = [name for name, q_error in errors.items() if q_error > LIMIT]
    if failed:
        models = ", ".join(f"with the {name} models" for name in failed)
        figures = ", ".join(f"{name} {q_error:.3g}" for name, q_error in errors.items())
        raise spice.CharacteriseError(f"{cell.name} fails the pulse write {models}: q_error {figures} of VDD against a limit of "
                                      f"{LIMIT}, in {folder}")
    return errors
