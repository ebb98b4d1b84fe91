import argparse
import pathlib
import sys
import tomllib


class TimeError(Exception):
    pass


def runs(folder):
    """(log path relative to `folder`, seconds) of each tool run, from the times of its command file and its log."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise TimeError(f"no sign-off folder at {folder}")
    found = []
    for command in sorted(folder.rglob("*.log.cmd")):
        log = command.with_suffix("")
        if not log.is_file():
            raise TimeError(f"{command} has no log beside it")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise TimeError(f"{log} was last written before its command")
        found.append((log.relative_to(folder), seconds))
    if not found:
        raise TimeError(f"no tool runs under {folder}")
    return found


def owner(path, cells):
    """The cell that a run belongs to, or None for a run that serves the whole library.

    A run belongs to a cell when one of its folders bears the cell's name, or when it is a bench
    whose name ends in the cell's. The runs of a planted fault are counted apart.
    """
    parts = pathlib.PurePath(path).parts
    if parts[0] == "faults":
        return None
    matches = [cell for cell in cells if cell in parts[:-1]]
    if parts[0] == "spec" and len(parts) > 2:
        matches += [cell for cell in cells if parts[1].endswith("_" + cell.lower())]
    # a bench of a longer name also ends in any shorter cell name that is its tail
    return max(matches, key=len) if matches else None


def tally(folder, cells):
    """Seconds and runs of each cell, and of the shared runs under None."""
    totals = {cell: [0.0, 0] for cell in cells}
    totals[None] = [0.0, 0]
    for path, seconds in runs(folder):
        entry = totals[owner(path, cells)]
        entry[0] += seconds
        entry[1] += 1
    missing = [cell for cell in cells if totals[cell][1] == 0]
    if missing:
        raise TimeError(f"no tool runs of {', '.join(missing)} under {folder}")
    return totals


def cells_of(config):
    try:
        cells = tomllib.loads(pathlib.Path(config).read_text())["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise TimeError(f"{config} gives no [library] cells: {error}") from error
    if not cells or not all(isinstance(cell, str) for cell in cells):
        raise TimeError(f"{config} gives no [library] cells")
    return cells


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m report.signoff_time")
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("config", type=pathlib.Path)
    options = parser.parse_args(arguments)
    try:
        cells = cells_of(options.config)
        totals = tally(options.folder, cells)
    except TimeError as error:
        print(f"signoff time: {error}", file=sys.stderr)
        return 1
    for cell in cells:
        seconds, count = totals[cell]
        print(f"signoff {cell}: {seconds:.0f} s summed over {count} tool runs")
    seconds, count = totals[None]
    print(f"signoff library and faults: {seconds:.0f} s summed over {count} tool runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
