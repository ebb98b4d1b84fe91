import re

from . import spice

BENCH = spice.ROOT / "benches" / "pulse_write.sp"
BENCHES = {"ff": BENCH, "ff_bank": spice.ROOT / "benches" / "pulse_write_bank.sp"}
LIMIT = 0.1


def fast_write(cell, folder, netlist=None, bench=BENCH):
    """The pulse write bench with the ff models, which stops the build when Q is not written."""
    netlist = netlist or cell.netlist()
    if not bench.is_file():
        raise spice.CharacteriseError(f"{bench} is missing")
    body = bench.read_text().splitlines()[1:]
    deck = "\n".join([f"pulse write of {cell.name} at ff", spice.header(spice.FAST).rstrip(), f".include {netlist}", *body]) + "\n"
    log, _ = spice.run(deck, folder, "pulse_write")
    found = re.findall(rf"^q_error\s*=\s*({spice.NUMBER})\s*$", log, re.M)
    if len(found) != 1:
        raise spice.CharacteriseError(f"{folder / 'pulse_write.sp'} printed no single q_error")
    q_error = float(found[0])
    if q_error > LIMIT:
        raise spice.CharacteriseError(f"{cell.name} fails the pulse write with the ff models: q_error {q_error:.3g} of VDD, "
                                      f"more than {LIMIT}")
    return q_error
