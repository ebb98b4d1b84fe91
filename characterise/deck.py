from dataclasses import dataclass, field

from . import spice

# a straight ramp whose 20 % to 80 % time is the slew
RAMP_PER_SLEW = 1 / 0.6
STEP = 5e-12
# without a largest step ngspice holds every step to the print step. Trials that judge a value rather than
# time an edge may take three print steps, which is three times faster on the bank. Delay trials keep the
# print step, because with three the transitions at 1 fF moved by 2.6 ps against the sign-off's ngspice.
MAX_STEP_SHARE = 3
RAILS = {"VDD": "vdd", "VSS": "0"}


def ramp(slew):
    return slew * RAMP_PER_SLEW


def wave(start_level, edges):
    """PWL points of a signal that starts at a level and takes each (50 % time, level, slew) edge in turn."""
    points, level = [(0.0, start_level)], start_level
    for time, target, slew in edges:
        half = ramp(slew) / 2
        if time - half <= points[-1][0]:
            raise spice.CharacteriseError(f"an edge at {time * 1e12:.1f} ps overlaps the one before it")
        points += [(time - half, level), (time + half, target)]
        level = target
    return points


def node(port):
    """The deck's node for a cell port, Q[2] as q2."""
    return RAILS.get(port) or port.lower().replace("[", "").replace("]", "")


@dataclass(frozen=True)
class Fixture:
    """The sources and loads around a cell: one PWL source per input and one capacitor per output."""
    cell: str
    ports: tuple
    inputs: tuple
    outputs: tuple

    def source(self, name):
        return f"v{name}"

    def load(self, name):
        return "cload" if len(self.outputs) == 1 else f"cload_{name}"

    def lines(self, trial):
        lines = [f"{self.source(name)} {name} 0 pwl({pwl(trial.waves[name])})" for name in self.inputs]
        lines.append(f"xdut {' '.join(node(port) for port in self.ports)} {self.cell}")
        lines += [f"{self.load(name)} {name} 0 {trial.loads[name]:.6g}" for name in self.outputs]
        return lines

    def alters(self, trial):
        lines = [f"alter @{self.source(name)}[pwl] = [ {pwl(trial.waves[name])} ]" for name in self.inputs]
        return lines + [f"alter {self.load(name)} = {trial.loads[name]:.6g}" for name in self.outputs]

    def check(self, trial):
        missing = sorted((set(self.inputs) - set(trial.waves)) | (set(self.outputs) - set(trial.loads)))
        extra = sorted((set(trial.waves) - set(self.inputs)) | (set(trial.loads) - set(self.outputs)))
        if missing or extra:
            raise spice.CharacteriseError(f"a trial of {self.cell} drives {', '.join(missing) or 'no missing node'} "
                                          f"wrongly, {', '.join(extra) or 'none'} not a node of its fixture")


def fixture(cell, ports, directions):
    inputs = tuple(node(port) for port in ports if directions.get(port) == "input")
    outputs = tuple(node(port) for port in ports if directions.get(port) == "output")
    return Fixture(cell, tuple(ports), inputs, outputs)


@dataclass
class Trial:
    """One transient: a PWL wave for each input node, a load on each output, and the measurements to print."""
    waves: dict
    loads: dict
    stop: float
    measures: list = field(default_factory=list)
    optional: set = field(default_factory=set)
    step: float = STEP

    def at(self, name, node, time):
        self.measures.append(f"meas tran {name} find {node} at={time:.6g}")

    def extreme(self, name, kind, node, start, end):
        self.measures.append(f"meas tran {name} {kind} {node} from={start:.6g} to={end:.6g}")

    def charge(self, name, source, start, end):
        self.measures.append(f"meas tran {name} integ i({source}) from={start:.6g} to={end:.6g}")

    def crossing(self, name, node, level, edge, after=0.0, which="last"):
        self.measures.append(f"meas tran {name} when {node}={level:.6g} {edge}={which} td={after:.6g}")

    def crossing_if(self, name, node, level, edge, test, after=0.0):
        """The last crossing, measured only where the test on an earlier measurement holds, as a missing edge may."""
        self.measures.append((test, f"meas tran {name} when {node}={level:.6g} {edge}=last td={after:.6g}"))
        self.optional.add(name)

    def names(self):
        found = []
        for line in self.measures:
            text = line[1] if isinstance(line, tuple) else line
            found.append(text.split()[2])
        return found


def pwl(points):
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


def text(fixture, netlist, corner, trials, title):
    """A batch deck that runs its trials one after another in its .control section, loading the models once."""
    for trial in trials:
        fixture.check(trial)
    lines = [title, spice.header(corner).rstrip(), f".include {netlist}", "vdd vdd 0 {vdd}", *fixture.lines(trials[0]),
             ".control", "set noaskquit"]
    for index, trial in enumerate(trials):
        largest = trial.step if trial.step <= STEP else MAX_STEP_SHARE * trial.step
        lines += [*fixture.alters(trial), f"tran {trial.step:.6g} {trial.stop:.6g} 0 {largest:.6g}"]
        for measure in trial.measures:
            if isinstance(measure, tuple):
                (name, sense, value), line = measure
                relation = {">": "gt", "<": "lt"}[sense]
                lines += [f"if {name} {relation} {value:.6g}", "  " + line,
                          f"  echo \"result {index} {line.split()[2]} $&{line.split()[2]}\"", "end"]
            else:
                name = measure.split()[2]
                lines += [measure, f"echo \"result {index} {name} $&{name}\""]
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run(fixture, netlist, corner, trials, folder, name):
    """Run the trials as one deck; return {trial: {name: value}} and the CPU seconds."""
    deck = text(fixture, netlist, corner, trials, f"{name} of {fixture.cell} at {corner.name}")
    log, seconds = spice.run(deck, folder, name)
    expected = [(index, measure) for index, trial in enumerate(trials) for measure in trial.names()
                if measure not in trial.optional]
    found = spice.results(log, expected, folder / f"{name}.sp")
    values = [dict() for _ in trials]
    for (index, measure), value in found.items():
        if index >= len(trials):
            raise spice.CharacteriseError(f"{folder / name}.sp printed a result for trial {index}, which it does not have")
        values[index][measure] = value
    return values, seconds
