from dataclasses import dataclass, field

from . import spice

# a straight ramp whose 20 % to 80 % time is the slew
RAMP_PER_SLEW = 1 / 0.6
STEP = 5e-12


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


@dataclass
class Trial:
    """One transient: CLK and D as PWL points, a load on Q, and the measurements to print."""
    clock: list
    data: list
    load: float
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

    def crossing(self, name, node, level, edge, after=0.0):
        self.measures.append(f"meas tran {name} when {node}={level:.6g} {edge}=last td={after:.6g}")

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


def text(cell, netlist, corner, trials, title):
    """A batch deck that runs its trials one after another in its .control section, loading the models once."""
    lines = [title, spice.header(corner).rstrip(), f".include {netlist}",
             "vdd vdd 0 {vdd}", f"vclk clk 0 pwl({pwl(trials[0].clock)})", f"vd d 0 pwl({pwl(trials[0].data)})",
             f"xdut q clk d vdd 0 {cell}", f"cload q 0 {trials[0].load:.6g}", ".control", "set noaskquit"]
    for index, trial in enumerate(trials):
        lines += [f"alter @vclk[pwl] = [ {pwl(trial.clock)} ]", f"alter @vd[pwl] = [ {pwl(trial.data)} ]",
                  f"alter cload = {trial.load:.6g}", f"tran {trial.step:.6g} {trial.stop:.6g}"]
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


def run(cell, netlist, corner, trials, folder, name):
    """Run the trials as one deck; return {trial: {name: value}} and the CPU seconds."""
    log, seconds = spice.run(text(cell, netlist, corner, trials, f"{name} of {cell} at {corner.name}"), folder, name)
    expected = [(index, measure) for index, trial in enumerate(trials) for measure in trial.names()
                if measure not in trial.optional]
    found = spice.results(log, expected, folder / f"{name}.sp")
    values = [dict() for _ in trials]
    for (index, measure), value in found.items():
        if index >= len(trials):
            raise spice.CharacteriseError(f"{folder / name}.sp printed a result for trial {index}, which it does not have")
        values[index][measure] = value
    return values, seconds
