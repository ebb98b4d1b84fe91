import os
import re
import shutil
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S*)(.*)$")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|failed!?\s*$", re.I)


class SimulationError(Exception):
    pass


def run_ngspice(deck, folder, timeout=60):
    """Run a deck in batch mode from folder, beside the kit's .spiceinit, and return what ngspice printed."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    if "PDK_ROOT" not in os.environ:
        raise SimulationError("PDK_ROOT is not set")
    folder = Path(folder)
    kit_init = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not kit_init.is_file():
        raise SimulationError(f"{kit_init} is missing")
    init = kit_init.read_text() + "set num_threads=1\nset rndseed=1\n"
    (folder / ".spiceinit").write_text(init)
    local = folder / Path(deck).name
    shutil.copyfile(deck, local)
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", local.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {timeout} s on {local.name}") from None
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {local.name}")
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise SimulationError(f"ngspice reported: {errors[0]}")
    return text


def read_values(text, names):
    """The named 'name = number' lines of a log, as floats. A missing, repeated or unreadable value raises."""
    names = [name.lower() for name in names]
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match or match[1].lower() not in names:
            continue
        name = match[1].lower()
        if name in found:
            raise SimulationError(f"{name} is printed more than once")
        if not re.fullmatch(NUMBER, match[2]):
            raise SimulationError(f"{name} has no readable number: {line.strip()!r}")
        found[name] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no value for {', '.join(missing)}")
    return found
