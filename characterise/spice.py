import os
import re
import shutil
import subprocess
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .liberty import library_name

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ppl_sg13g2.limits.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT_LINE = re.compile(r"^result (\d+) (\w+) (\S+)\s*$")
# a failed gmin step is only a warning while a later method converges, so failed lines count unless they are warnings
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|^(?!\s*warning).*failed!?\s*$|"
                        r"no such vector", re.I)


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def library(self):
        return library_name(self.process, self.vdd, self.temp)


# ff is not in the specification yet, and its figures are the kit's fast_1p32V_m40C. The kit has no Liberty for the
# cross corners, so sf and fs take the typical 1.20 V and 25 C.
FAST = Corner("ff", "ff", 1.32, -40)
SLOW_FAST = Corner("sf", "sf", 1.20, 25)
FAST_SLOW = Corner("fs", "fs", 1.20, 25)


def corners(path=LIMITS):
    """The specification's corners, by name."""
    found = {}
    for entry in tomllib.loads(Path(path).read_text()).get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except KeyError as missing:
            raise CharacteriseError(f"a corner of {path} has no {missing}") from None
        found[corner.name] = corner
    if not found:
        raise CharacteriseError(f"{path} names no corner")
    return found


def models_folder():
    if "PDK_ROOT" not in os.environ:
        raise CharacteriseError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    if not folder.is_dir():
        raise CharacteriseError(f"{folder} is missing")
    return folder


def header(corner):
    """Models, temperature and supply, as the sign-off writes them."""
    models = models_folder() / "models"
    process = corner.process
    sections = [("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
                ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"),
                ("cornerDIO.lib", f"dio_{process if process in ('ss', 'ff') else 'tt'}")]
    lines = [f".lib {models / name} {section}" for name, section in sections]
    lines += [".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def spice_init():
    osdi = sorted((models_folder() / "osdi").glob("*.osdi"))
    if not osdi:
        raise CharacteriseError("the kit's ngspice folder holds no compiled models")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set rndseed=1"]
    lines += [f"osdi {path}" for path in osdi]
    return "\n".join(lines) + "\n"


def run(deck_text, folder, name, timeout=1800):
    """Run one deck in batch mode in its own folder; return its log and the CPU seconds it took."""
    if shutil.which("ngspice") is None:
        raise CharacteriseError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # decks of one group share the folder, so the start-up file is replaced whole and never seen half written
    init = folder / ".spiceinit"
    if not init.is_file() or init.read_text() != spice_init():
        partial = folder / f".spiceinit.{name}"
        partial.write_text(spice_init())
        partial.replace(init)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)}
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=environment, stdout=output,
                                   stderr=subprocess.STDOUT)
        # wait4 gives this child's own CPU time, where the pool runs other decks beside it
        timer = threading.Timer(timeout, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        code = os.waitstatus_to_exitcode(status)
        process.returncode = code
    text = log.read_text()
    if code == -9:
        raise CharacteriseError(f"{deck} ran past {timeout} s")
    if code != 0:
        raise CharacteriseError(f"ngspice exited with {code} on {deck}")
    seconds = usage.ru_utime + usage.ru_stime
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise CharacteriseError(f"{deck}: {errors[0]}")
    return text, seconds


def results(text, expected, deck):
    """{(trial, name): value} from the deck's result lines. Every expected pair must be there once, as a number."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("result"):
            continue
        match = RESULT_LINE.match(line)
        if not match or not re.fullmatch(NUMBER, match[3]):
            raise CharacteriseError(f"{deck}: unreadable result line {line.strip()!r}")
        key = (int(match[1]), match[2])
        if key in found:
            raise CharacteriseError(f"{deck}: {match[2]} of trial {match[1]} is printed twice")
        found[key] = float(match[3])
    missing = [key for key in expected if key not in found]
    if missing:
        trial, name = missing[0]
        raise CharacteriseError(f"{deck}: no {name} for trial {trial}")
    return found
