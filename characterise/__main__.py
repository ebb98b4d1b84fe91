import argparse
import json
import os
import sys
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

from . import budget, cells, generator, groups, latch, latch_constraints, liberty, spice, verilog, write_check

ROOT = spice.ROOT


def start(cell, corner, folder, pool, shared, netlist=None):
    """The characterisation of one cell at one corner.

    The generator's max_capacitance waits for the latch's pin capacitance, and the latch's constraints wait for the
    generator's P to PN skew, each shared through a future of its corner.
    """
    pins, skew = shared["pins"][corner.name], shared["skew"][corner.name]
    try:
        if cell.kind == "generator":
            return generator.characterise(cell, corner, folder, pool, lambda: fanout(pins.result()), netlist, skew.set_result)
        if cell.kind == "latch":
            return latch.characterise(cell, corner, folder, pool, skew.result, netlist, pins.set_result)
    except BaseException as error:
        # the other cell of the pair stops with this error rather than wait for ever
        for future in (pins, skew):
            if not future.done():
                future.set_exception(error)
        raise
    return groups.characterise(cell, corner, folder, pool, netlist)


def fanout(measured):
    """The latch's P and PN capacitance, as Liberty gives it."""
    return {pin: (measured[pin]["rise"] + measured[pin]["fall"]) / 2 for pin in ("P", "PN")}


def main():
    parser = argparse.ArgumentParser(prog="python -m characterise")
    parser.add_argument("command", choices=["build", "pushout"])
    parser.add_argument("--out", default=ROOT / "build", type=Path)
    parser.add_argument("--corners", nargs="*")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("cells", nargs="*", default=sorted(cells.CELLS))
    arguments = parser.parse_args()
    corners = spice.corners()
    chosen = [corners[name] for name in (arguments.corners or corners)]
    chosen_cells = [cells.CELLS[name] for name in arguments.cells]
    work = arguments.out / "characterise"
    if arguments.command == "pushout":
        from . import pushout
        corner = corners["ss"]
        path = ROOT / "tests" / "cases" / "pushout_ss.csv"
        with ThreadPoolExecutor(arguments.jobs) as pool:
            points = pushout.record(chosen_cells[0], corner, work / "pushout", pool, path, groups.SLEWS[0], groups.SLEWS[4], "rise")
        print(f"wrote {points} points to {path}")
        return
    kinds = {cell.kind for cell in chosen_cells}
    if ("generator" in kinds) != ("latch" in kinds):
        raise spice.CharacteriseError("the generator's max_capacitance needs the latch's pin capacitance and the latch's "
                                      "constraints need the generator's skew, so CSP3L_PG_X1 and CSP3L_X1 are built together")
    shared = {name: {corner.name: Future() for corner in chosen} for name in ("pins", "skew")}
    self_pulsed = [cell for cell in chosen_cells if cell.kind in ("ff", "ff_bank")]
    with ThreadPoolExecutor(arguments.jobs) as pool, ThreadPoolExecutor(len(chosen) * len(chosen_cells) + len(self_pulsed)) as drivers:
        checks = {cell.name: drivers.submit(write_check.check, cell, work / cell.name / "write", bench=write_check.BENCHES[cell.kind])
                  for cell in self_pulsed}
        runs = {(cell.name, corner.name): drivers.submit(start, cell, corner, work / cell.name / corner.name, pool, shared)
                for cell in chosen_cells for corner in chosen}
        for name, check in checks.items():
            errors = check.result()
            print(f"{name}: write at 375 ps and 50 fF, q_error " + ", ".join(f"{corner} {value:.3g}" for corner, value in errors.items()))
        results = {key: run.result() for key, run in runs.items()}
    for (cell, corner), result in sorted(results.items()):
        figures = result["budget"]
        print(f"{cell} {corner}: {figures['trials']} trials, {figures['cpu_s']:.0f} s CPU, {figures['wall_s']:.0f} s")
        (work / cell / corner / "results.json").write_text(json.dumps(result, indent=1) + "\n")
    budget.check(results.values())
    for corner in chosen:
        path = arguments.out / "lib" / corner.name / f"{corner.library}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        liberty.write([results[cell.name, corner.name] for cell in chosen_cells], corner, path)
        print(f"wrote {path}")
        if latch_constraints.CELL in arguments.cells:
            print(f"wrote {latch_constraints.write(path, corner.name)}")
        if corner.name == "tt":
            verilog.write(path, arguments.out / "verilog")


if __name__ == "__main__":
    try:
        main()
    except spice.CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
