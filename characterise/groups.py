import re

from . import deck, search, spice
from .deck import Trial, ramp, wave

NS, PF = 1e-9, 1e-12
SLEWS = [0.0186 * NS, 0.0575 * NS, 0.0966 * NS, 0.135 * NS, 0.174 * NS, 0.237 * NS, 0.30 * NS]
LOADS = [0.001 * PF, 0.004 * PF, 0.0085 * PF, 0.0145 * PF, 0.0234 * PF, 0.031 * PF, 0.04 * PF]
CONSTRAINT_SLEWS = [SLEWS[0], SLEWS[-1]]
PULSE_SLEW = SLEWS[0]
LIGHT = LOADS[0]
DATA_SLEW = 0.05 * NS
# the specification's limits
CLK_MAX_TRANSITION = 0.30 * NS
Q_MAX_CAPACITANCE = {"X1": 0.04 * PF, "X2": 0.08 * PF}

# clock edges of a trial: A sets the state, B and C are measured. CLK stays high past the longest window.
EDGE_A, EDGE_B, EDGE_C = 0.3 * NS, 3.6 * NS, 7.2 * NS
HIGH = 2.4 * NS
SETTLE = 3.0 * NS
QUIET_DATA = 2.6 * NS
# trials that judge a value rather than time an edge take a coarser step
JUDGE_STEP = 10e-12
# setup allows clk-Q to grow to this share of the settled clk-Q
PUSH_OUT = 1.1


def level(corner, bit):
    return corner.vdd if bit else 0.0


def clock(corner, slew, edges, highs):
    """CLK rising at each edge and falling after its high time."""
    steps = []
    for edge, high in zip(edges, highs):
        steps += [(edge, corner.vdd, slew), (edge + high, 0.0, slew)]
    return wave(0.0, steps)


def right(corner, value, bit):
    """Q within 10 % of the rail it should hold."""
    return value > 0.9 * corner.vdd if bit else value < 0.1 * corner.vdd


class Cell:
    """The characterisation of one cell at one corner, a group at a time."""

    def __init__(self, cell, corner, folder, pool, netlist=None):
        self.cell, self.corner, self.folder, self.pool = cell, corner, folder, pool
        self.netlist = netlist or cell.netlist()
        self.trials = 0
        self.seconds = 0.0
        self.rounds = {}

    def run_split(self, group, trials, parts):
        """Run trials as decks of the group in the pool, dealt into up to parts decks that run side by side."""
        chunks = [trials[index::parts] for index in range(parts) if trials[index::parts]]
        first = self.rounds.get(group, 0)
        self.rounds[group] = first + len(chunks)
        futures = [self.pool.submit(deck.run, self.cell.name, self.netlist, self.corner, chunk, self.folder / group,
                                    f"deck{first + index}") for index, chunk in enumerate(chunks)]
        values = {}
        for chunk, future in zip(chunks, futures):
            chunk_values, seconds = future.result()
            self.trials += len(chunk)
            self.seconds += seconds
            for trial, value in zip(chunk, chunk_values):
                values[id(trial)] = value
        return [values[id(trial)] for trial in trials]

    # delay, transition and output energy

    def delay_trial(self, slew, load):
        vdd = self.corner.vdd
        trial = Trial(clock(self.corner, slew, (EDGE_A, EDGE_B, EDGE_C), (HIGH, HIGH, HIGH)),
                      wave(0.0, [(EDGE_A + QUIET_DATA, vdd, DATA_SLEW), (EDGE_B + QUIET_DATA, 0.0, DATA_SLEW)]),
                      load, EDGE_C + HIGH)
        for edge, time, sense in (("rise", EDGE_B, "rise"), ("fall", EDGE_C, "fall")):
            for share in (0.2, 0.5, 0.8):
                trial.crossing(f"{edge}_{round(share * 100)}", "v(q)", share * vdd, sense, after=time - ramp(slew))
            start = time - ramp(slew) / 2
            trial.charge(f"{edge}_charge", "vdd", start, start + HIGH)
            trial.at(f"{edge}_end", "v(q)", time + HIGH - ramp(slew))
        return trial

    def delay(self):
        trials = [self.delay_trial(slew, load) for slew in SLEWS for load in LOADS]
        values = self.run_split("delay", trials, 7)
        vdd, tables = self.corner.vdd, {name: [] for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
        energy = {"rise": [], "fall": []}
        for index, slew in enumerate(SLEWS):
            for name in tables:
                tables[name].append([])
            for edge in energy:
                energy[edge].append([])
            for load_index, load in enumerate(LOADS):
                value = values[index * len(LOADS) + load_index]
                for edge, time, bit in (("rise", EDGE_B, 1), ("fall", EDGE_C, 0)):
                    if not right(self.corner, value[f"{edge}_end"], bit):
                        raise spice.CharacteriseError(f"{self.cell.name} at {self.corner.name}: Q did not {edge} at slew "
                                                      f"{slew / NS:.4g} ns and load {load / PF:.4g} pF in {self.folder / 'delay'}")
                    tables[f"cell_{edge}"][-1].append(value[f"{edge}_50"] - time)
                    tables[f"{edge}_transition"][-1].append(abs(value[f"{edge}_80"] - value[f"{edge}_20"]))
                    drawn = -vdd * value[f"{edge}_charge"]
                    energy[edge][-1].append(drawn - (load * vdd ** 2 if bit else 0.0))
        return tables, energy

    # input capacitance, input energy and leakage

    def power_trial(self, slew):
        """Quiet CLK and D edges in both states of Q, each with its own window."""
        vdd, step = self.corner.vdd, 2.2 * NS
        times = [EDGE_A + index * step for index in range(12)]
        # edges: CLK writes 0, CLK quiet with D = Q = 0, D quiet with Q = 0, D rises, CLK writes 1,
        # CLK quiet with D = Q = 1, D quiet with Q = 1
        clock_edges = [(times[0], vdd), (times[1], 0), (times[2], vdd), (times[3], 0),
                       (times[7], vdd), (times[8], 0), (times[9], vdd), (times[10], 0)]
        data_edges = [(times[4], vdd), (times[5], 0), (times[6], vdd), (times[10] + step / 2, 0), (times[11], vdd)]
        trial = Trial(wave(0.0, [(time, value, slew) for time, value in clock_edges]),
                      wave(0.0, [(time, value, slew) for time, value in data_edges]), LIGHT, times[11] + step)
        events = [("clock_rise_low", times[2]), ("clock_fall_low", times[3]), ("data_rise_low", times[4]),
                  ("data_fall_low", times[5]), ("clock_rise_high", times[9]), ("clock_fall_high", times[10]),
                  ("data_fall_high", times[10] + step / 2), ("data_rise_high", times[11])]
        trial.windows = {}
        for name, time in events:
            start = time - ramp(slew) / 2
            source = "vclk" if name.startswith("clock") else "vd"
            trial.windows[name] = (step / 2 if name in ("clock_fall_high", "data_fall_high") else step) - 0.1 * NS
            trial.charge(f"{name}_supply", "vdd", start, start + trial.windows[name])
            trial.charge(f"{name}_input", source, start, start + ramp(slew) + 0.1 * NS)
        trial.at("q_low", "v(q)", times[7] - 0.1 * NS)
        trial.at("q_high", "v(q)", times[11] + step - 0.01 * NS)
        trial.step = JUDGE_STEP
        return trial

    def inner_nodes(self):
        """The nets of the extracted cell that are not its ports."""
        text = self.netlist.read_text()
        ports = set(re.search(r"^\.subckt\s+\S+\s+(.*)$", text, re.M)[1].split())
        nodes = set()
        for line in text.splitlines():
            words = line.split()
            if words and words[0][0] in "XxMm":
                nodes.update(words[1:5])
            elif words and words[0][0] in "Cc":
                nodes.update(words[1:3])
        return sorted(nodes - ports - {"0"})

    def leakage_trial(self):
        """Every state of CLK, D and Q in turn, with the cell's inner nodes read at the end of each."""
        hold = 2.4 * NS
        plan = [("clock", 1, True), ("data", 1, True), ("clock", 0, True), ("data", 0, True), ("data", 1, False),
                ("clock", 1, True), ("data", 0, True), ("clock", 0, True), ("data", 1, True)]
        edges, states, pins, q = {"clock": [], "data": []}, [], {"clock": 0, "data": 0}, 0
        for index, (pin, value, kept) in enumerate(plan):
            time = EDGE_A + index * hold
            edges[pin].append((time, level(self.corner, value), SLEWS[0]))
            pins[pin] = value
            if pin == "clock" and value:
                q = pins["data"]
            if kept:
                when = f"{'' if pins['clock'] else '!'}CLK&{'' if pins['data'] else '!'}D&{'' if q else '!'}Q"
                states.append((when, pins["clock"], pins["data"], q, time + hold - 0.1 * NS))
        trial = Trial(wave(0.0, edges["clock"]), wave(0.0, edges["data"]), LIGHT, EDGE_A + len(plan) * hold, step=20e-12)
        nodes = self.inner_nodes()
        for index, (*_, end) in enumerate(states):
            trial.at(f"q_{index}", "v(q)", end)
            for node_index, node in enumerate(nodes):
                trial.at(f"node{node_index}_{index}", f"v(xdut.{node})", end)
        return trial, states, nodes

    def leakage(self):
        """DC power of every state, one operating point with a copy of the cell per state.

        The stacked nodes of the delay chain charge through leakage alone and take far longer than any transient
        to settle, so the states are solved as operating points from the node voltages that a transient leaves.
        """
        trial, states, nodes = self.leakage_trial()
        value, = self.run_split("power", [trial], 1)
        vdd = self.corner.vdd
        lines = [f"leakage of {self.cell.name} at {self.corner.name}", spice.header(self.corner).rstrip(), f".include {self.netlist}"]
        for index, (when, clock_bit, data_bit, q, _) in enumerate(states):
            if not right(self.corner, value[f"q_{index}"], q):
                raise spice.CharacteriseError(f"{self.cell.name} at {self.corner.name}: the transient did not reach {when}")
            lines += [f"vdd{index} vdd{index} 0 {{vdd}}", f"vclk{index} clk{index} 0 {level(self.corner, clock_bit):g}",
                      f"vd{index} d{index} 0 {level(self.corner, data_bit):g}",
                      f"xstate{index} q{index} clk{index} d{index} vdd{index} 0 {self.cell.name}",
                      f"cload{index} q{index} 0 {LIGHT:g}"]
            sets = [f"v(q{index})={value[f'q_{index}']:.6g}"]
            sets += [f"v(xstate{index}.{node})={value[f'node{node_index}_{index}']:.6g}" for node_index, node in enumerate(nodes)]
            lines.append(".nodeset " + " ".join(sets))
        lines += [".control", "op"]
        for index in range(len(states)):
            lines += [f"let state{index} = i(vdd{index})", f"echo \"result {index} supply $&state{index}\"",
                      f"let level{index} = v(q{index})", f"echo \"result {index} q $&level{index}\""]
        lines += ["quit", ".endc", ".end", ""]
        log, seconds = self.pool.submit(spice.run, "\n".join(lines), self.folder / "power", "leakage").result()
        self.trials += 1
        self.seconds += seconds
        found = spice.results(log, [(index, name) for index in range(len(states)) for name in ("supply", "q")],
                              self.folder / "power" / "leakage.sp")
        leakage = {}
        for index, (when, _, _, q, _) in enumerate(states):
            if not right(self.corner, found[index, "q"], q):
                raise spice.CharacteriseError(f"{self.cell.name} at {self.corner.name}: the operating point of {when} lost Q")
            leakage[when] = -vdd * found[index, "supply"]
        return leakage

    def power(self):
        leakage = self.leakage()
        energy, capacitance = self.inputs(SLEWS, sum(leakage.values()) / len(leakage))
        return leakage, energy, capacitance

    def inputs(self, slews, mean):
        """Input energy per slew and input capacitance at the first, less the leakage over each window."""
        trials = [self.power_trial(slew) for slew in slews]
        values = self.run_split("power", trials, 4)
        vdd = self.corner.vdd
        energy = {"CLK": [{"when": "!D&!Q", "rise": [], "fall": []}, {"when": "D&Q", "rise": [], "fall": []}],
                  "D": [{"when": "!CLK&!Q", "rise": [], "fall": []}, {"when": "!CLK&Q", "rise": [], "fall": []}]}
        capacitance = {}
        for slew_index, (trial, value) in enumerate(zip(trials, values)):
            if not (right(self.corner, value["q_low"], 0) and right(self.corner, value["q_high"], 1)):
                raise spice.CharacteriseError(f"{self.cell.name} at {self.corner.name}: the power trial did not write Q")
            for pin, prefix in (("CLK", "clock"), ("D", "data")):
                for group, state in zip(energy[pin], ("low", "high")):
                    for edge in ("rise", "fall"):
                        event = f"{prefix}_{edge}_{state}"
                        group[edge].append(-vdd * value[f"{event}_supply"] - mean * trial.windows[event])
                if slew_index == 0:
                    capacitance[pin] = {edge: sum(abs(value[f"{prefix}_{edge}_{state}_input"]) for state in ("low", "high")) / 2 / vdd
                                        for edge in ("rise", "fall")}
        return energy, capacitance

    # constraints

    def constraint_trial(self, clock_slew, data_slew, kind, edge, offset, race="write"):
        """D makes its edge (rise or fall) offset before CLK (setup) or after it (hold, dq).

        In a write race CLK captures the value that D leaves in a hold trial or reaches in a setup trial, against the
        opposite stored value. In a race without a write Q already holds what CLK captures. A window trial is a hold
        trial without a write whose D stays put, and reads the end of the pulse that the D edge would pass.
        """
        vdd, bit = self.corner.vdd, int(edge == "rise")
        final = {"setup": bit, "dq": bit, "hold": 1 - bit, "window": 1 - bit}[kind]
        stored = final if race == "quiet" else 1 - final
        edges = []
        if kind in ("hold", "setup") and stored != 1 - bit:
            edges.append((EDGE_A + QUIET_DATA, level(self.corner, 1 - bit), data_slew))
        time = EDGE_B - offset if kind == "setup" else EDGE_B + offset
        if kind != "window":
            edges.append((time, level(self.corner, bit), data_slew))
        trial = Trial(clock(self.corner, clock_slew, (EDGE_A, EDGE_B), (HIGH, HIGH)), wave(level(self.corner, stored), edges),
                      LIGHT, EDGE_B + SETTLE + 0.02 * NS)
        trial.at("q_end", "v(q)", EDGE_B + SETTLE)
        sense = "rise" if final else "fall"
        if race == "write":
            trial.crossing_if("q_time", "v(q)", vdd / 2, sense, ("q_end", ">" if final else "<", vdd / 2), after=EDGE_B - ramp(clock_slew))
        else:
            trial.extreme("q_far", "min" if final else "max", "v(q)", EDGE_B - ramp(clock_slew) / 2, EDGE_B + SETTLE)
        if kind == "window":
            node, node_sense = self.cell.window_end[edge]
            trial.crossing("window_end", f"v(xdut.{node})", vdd / 2, node_sense, after=EDGE_B - ramp(clock_slew))
            for index, (node, node_sense) in enumerate(self.cell.reset):
                trial.crossing(f"reset{index}", f"v(xdut.{node})", vdd / 2, node_sense, after=EDGE_B + HIGH - ramp(clock_slew))
        trial.d_time, trial.final, trial.step = time, final, JUDGE_STEP
        return trial

    def passes(self, trial, value, limit=None):
        if not right(self.corner, value["q_end"], trial.final):
            return False
        if "q_far" in value:
            return right(self.corner, value["q_far"], trial.final)
        if limit is not None:
            return "q_time" in value and value["q_time"] - EDGE_B <= limit
        return True

    def constraints(self, delay_tables):
        clkq = {(slew, edge): delay_tables[f"cell_{edge}"][SLEWS.index(slew)][0]
                for slew in CONSTRAINT_SLEWS for edge in ("rise", "fall")}
        points = [(data_slew, clock_slew) for data_slew in CONSTRAINT_SLEWS for clock_slew in CONSTRAINT_SLEWS]
        # d-q at each point, with D at the push-out limit near its least, and the windows at each clock slew
        reference = [self.constraint_trial(clock_slew, data_slew, "dq", edge, PUSH_OUT * clkq[clock_slew, edge])
                     for data_slew, clock_slew in points for edge in ("rise", "fall")]
        reference += [self.constraint_trial(clock_slew, CONSTRAINT_SLEWS[0], "window", edge, 0.0, "quiet")
                      for clock_slew in CONSTRAINT_SLEWS for edge in ("rise", "fall")]
        values = self.run_split("constraints", reference, len(points))
        dqs, windows, resets = {}, {}, []
        written = [(data_slew, clock_slew, edge) for data_slew, clock_slew in points for edge in ("rise", "fall")]
        for trial, value, key in zip(reference[:len(written)], values, written):
            if "q_time" not in value:
                raise spice.CharacteriseError(f"{self.cell.name} at {self.corner.name}: D at the push-out limit after CLK "
                                              f"was not written in {self.folder / 'constraints'}")
            dqs[key] = value["q_time"] - trial.d_time
        for value, (clock_slew, edge) in zip(values[len(written):], [(slew, edge) for slew in CONSTRAINT_SLEWS for edge in ("rise", "fall")]):
            windows[clock_slew, edge] = value["window_end"] - EDGE_B
            if clock_slew == PULSE_SLEW:
                resets += [value[f"reset{index}"] - EDGE_B - HIGH for index in range(len(self.cell.reset))]
        # the chain's rest after CLK falls, at the pulse width's slew
        reset = max(resets)
        plans = {}
        for data_slew, clock_slew in points:
            for edge in ("rise", "fall"):
                dq, window = dqs[data_slew, clock_slew, edge], windows[clock_slew, edge]
                limit = PUSH_OUT * clkq[clock_slew, edge]
                plans[data_slew, clock_slew, "setup", edge] = ("write", -(limit - dq), limit)
                plans[data_slew, clock_slew, "hold", edge] = ("quiet", window - dq, None)

        def label(key, race):
            data_slew, clock_slew, kind, edge = key
            return (f"{self.cell.name} {self.corner.name} {kind} ({race}) {edge} at clock slew {clock_slew / NS:.4g} ns, "
                    f"data slew {data_slew / NS:.4g} ns in {self.folder / 'constraints'}")

        def simulate(asked):
            trials = [self.constraint_trial(found.key[1], found.key[0], found.key[2], found.key[3], value, found.race)
                      for found, value in asked]
            values = self.run_split("constraints", trials, len(points))
            return [self.passes(trial, value, found.limit) for trial, value, (found, _) in zip(trials, values, asked)]

        def make(key, race, centre, limit):
            found = search.Search(label(key, race), centre)
            found.key, found.race, found.limit, found.centre = key, race, limit, centre
            return found

        # the first point pays for the bracket moves, and the others start where it ended, shifted by its error
        results, shifts = {}, {}
        for batch in (points[:1], points[1:]):
            searches = [make(key, race, centre + shifts.get(key[2:], 0.0), limit)
                        for key, (race, centre, limit) in plans.items() if key[:2] in batch]
            search.run(searches, simulate)
            for found in searches:
                results[found.key] = found.result
                shifts.setdefault(found.key[2:], found.result - found.centre)
            # hold after a write, tried at the hold without one and searched above it only where it fails there
            holds = [key for key in results if key[:2] in batch and key[2] == "hold"]
            tried = simulate([(make(key, "write", results[key], None), results[key]) for key in holds])
            later = [make(key, "write", results[key] + search.BRACKET / 2, None) for key, passed in zip(holds, tried) if not passed]
            search.run(later, simulate)
            for found in later:
                results[found.key] = max(results[found.key], found.result)
        tables = {"setup": {"rise": [], "fall": []}, "hold": {"rise": [], "fall": []}}
        for kind in tables:
            for edge in ("rise", "fall"):
                tables[kind][edge] = [[results[data_slew, clock_slew, kind, edge] for clock_slew in CONSTRAINT_SLEWS]
                                      for data_slew in CONSTRAINT_SLEWS]
        return tables, clkq, reset

    # pulse width

    def pulse_trial(self, kind, width, setup):
        """CLK high for width with D at its setup time, or CLK low for width before a write, for both Q edges."""
        vdd, slew = self.corner.vdd, PULSE_SLEW
        if kind == "high":
            clock_wave = clock(self.corner, slew, (EDGE_A, EDGE_B, EDGE_C), (HIGH, width, width))
            data_wave = wave(0.0, [(EDGE_B - setup["rise"], vdd, PULSE_SLEW), (EDGE_C - setup["fall"], 0.0, PULSE_SLEW)])
            checks = (EDGE_C - 0.5 * NS, EDGE_C + SETTLE)
        else:
            second = EDGE_B + HIGH + width
            clock_wave = wave(0.0, [(EDGE_A, vdd, slew), (EDGE_B - width, 0.0, slew), (EDGE_B, vdd, slew),
                                    (EDGE_B + HIGH, 0.0, slew), (second, vdd, slew)])
            data_wave = wave(vdd, [(EDGE_A + QUIET_DATA, 0.0, DATA_SLEW), (EDGE_B + HIGH - 0.3 * NS, vdd, DATA_SLEW)])
            checks = (second - 0.05 * NS, second + SETTLE)
        trial = Trial(clock_wave, data_wave, LIGHT, checks[1] + 0.02 * NS)
        trial.at("q_first", "v(q)", checks[0])
        trial.at("q_second", "v(q)", checks[1])
        trial.kind, trial.step = kind, JUDGE_STEP
        return trial

    def pulse_passes(self, trial, value):
        first, second = (1, 0) if trial.kind == "high" else (0, 1)
        return right(self.corner, value["q_first"], first) and right(self.corner, value["q_second"], second)

    def pulse_width(self, setup_tables, clkq, reset):
        setup = {edge: setup_tables[edge][0][0] for edge in ("rise", "fall")}
        floor = ramp(PULSE_SLEW)
        high = search.Search(f"{self.cell.name} {self.corner.name} CLK high width in {self.folder / 'pulse'}",
                             max(clkq[PULSE_SLEW, edge] for edge in ("rise", "fall")), floor=floor)
        low = search.Search(f"{self.cell.name} {self.corner.name} CLK low width in {self.folder / 'pulse'}", reset, floor=floor)
        high.kind, low.kind = "high", "low"

        def simulate(asked):
            trials = [self.pulse_trial(found.kind, value, setup) for found, value in asked]
            return [self.pulse_passes(trial, value) for trial, value in zip(trials, self.run_split("pulse", trials, 2))]

        search.run([high, low], simulate)
        return {"high": [high.result], "low": [low.result]}
