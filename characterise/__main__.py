import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import budget, cells, groups, liberty, spice, verilog, write_check

ROOT = spice.ROOT


def characterise(cell, corner, folder, pool):
    """Every group of one cell at one corner, as the result dict that the Liberty writer reads."""
    work = groups.Cell(cell, corner, folder, pool)
    started = time.monotonic()
    with ThreadPoolExecutor(2) as side:
        power = side.submit(work.power)
        delay = side.submit(work.delay)
        leakage, input_energy, capacitance = power.result()
        delay_tables, q_energy = delay.result()
    mean_leakage = sum(leakage.values()) / len(leakage)
    for edge in q_energy:
        q_energy[edge] = [[value - mean_leakage * groups.HIGH for value in row] for row in q_energy[edge]]
    constraints, clkq, reset = work.constraints(delay_tables)
    pulse = work.pulse_width(constraints["setup"], clkq, reset)
    drive = cell.name.rsplit("_", 1)[1]
    return {
        "cell": cell.name,
        "kind": cell.kind,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                   "library": corner.library},
        "area_um2": cell.area(),
        "footprint": cell.footprint,
        "pins": {"CLK": "input", "D": "input", "Q": "output"},
        "axes": {"slew_s": groups.SLEWS, "load_f": groups.LOADS, "clock_slew_s": groups.CONSTRAINT_SLEWS,
                 "data_slew_s": groups.CONSTRAINT_SLEWS, "pulse_slew_s": [groups.PULSE_SLEW]},
        "clk_to_q": delay_tables,
        "q_energy_j": q_energy,
        "setup_s": constraints["setup"],
        "hold_s": constraints["hold"],
        "min_pulse_width_s": pulse,
        "capacitance_f": capacitance,
        "input_energy_j": input_energy,
        "leakage_w": leakage,
        "limits": {"CLK_max_transition_s": groups.CLK_MAX_TRANSITION, "Q_max_capacitance_f": groups.Q_MAX_CAPACITANCE[drive]},
        "budget": {"trials": work.trials, "cpu_s": round(work.seconds, 1), "wall_s": round(time.monotonic() - started, 1)},
    }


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
    with ThreadPoolExecutor(arguments.jobs) as pool, ThreadPoolExecutor(len(chosen) * len(chosen_cells) + 1) as drivers:
        checks = {cell.name: drivers.submit(write_check.fast_write, cell, work / cell.name / "ff_write") for cell in chosen_cells}
        runs = {(cell.name, corner.name): drivers.submit(characterise, cell, corner, work / cell.name / corner.name, pool)
                for cell in chosen_cells for corner in chosen}
        for name, check in checks.items():
            print(f"{name}: ff write at 375 ps and 50 fF, q_error {check.result():.3g}")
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
        if corner.name == "tt":
            verilog.write(path, arguments.out / "verilog")


try:
    main()
except spice.CharacteriseError as error:
    print(f"characterise: {error}", file=sys.stderr)
    sys.exit(1)
