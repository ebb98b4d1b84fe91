import time
from concurrent.futures import ThreadPoolExecutor

from . import deck, search, spice
from .deck import Trial, ramp, wave

NS, PS, PF = 1e-9, 1e-12, 1e-12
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
# a pulse must be wider than the ramp of its clock edge, so that its two ramps do not meet
PULSE_FLOOR = 1e-12


def level(corner, bit):
    return corner.vdd if bit else 0.0


def clock(corner, slew, edges, highs):
    """CLK rising at each edge and falling after its high time."""
    steps = []
    for edge, high in zip(edges, highs):
        steps += [(edge, corner.vdd, slew), (edge + high, 0.0, slew)]
    return wave(0.0, steps)


def subcircuit_nodes(text, name):
    """Inner nets of subcircuit name in a netlist, and of the subcircuits that it places, as instance.net."""
    bodies, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            bodies[current] = (words[2:], [])
        elif words and words[0].lower() == ".ends":
            current = None
        elif current is not None and words:
            bodies[current][1].append(words)
    if name not in bodies:
        raise spice.CharacteriseError(f"the netlist has no subcircuit {name}")
    ports, lines = bodies[name]
    nodes, inner = set(), set()
    for words in lines:
        model = [word for word in words[1:] if "=" not in word][-1]
        if words[0][0] in "Xx" and model in bodies:
            nodes.update(words[1:-1])
            inner.update(f"{words[0].lower()}.{node}" for node in subcircuit_nodes(text, model))
        elif words[0][0] in "XxMm":
            nodes.update(words[1:5])
        elif words[0][0] in "Cc":
            nodes.update(words[1:3])
    return (nodes - set(ports) - {"0"}) | inner


def brackets(window, dq, limit):
    """Race, bracket centre and clk-Q limit of the setup and hold searches at one grid point and D edge.

    The hold of a cycle without a write is close to the whole window, so its bracket is centred on the window's end.
    """
    return {"setup": ("write", dq - limit, limit), "hold": ("quiet", window, None)}


def right(corner, value, bit):
    """Q within 10 % of the rail it should hold."""
    return value > 0.9 * corner.vdd if bit else value < 0.1 * corner.vdd


class Work:
    """The characterisation of one cell at one corner, a group at a time."""

    def __init__(self, cell, corner, folder, pool, netlist=None):
        self.cell, self.corner, self.folder, self.pool = cell, corner, folder, pool
        self.netlist = netlist or cell.netlist()
        self.fixture = deck.fixture(cell.name, cell.ports, cell.directions)
        self.trials = 0
        self.seconds = 0.0
        self.rounds = {}

    def run_split(self, group, trials, parts):
        """Run trials as decks of the group in the pool, dealt into up to parts decks that run side by side."""
        chunks = [trials[index::parts] for index in range(parts) if trials[index::parts]]
        first = self.rounds.get(group, 0)
        self.rounds[group] = first + len(chunks)
        futures = [self.pool.submit(deck.run, self.fixture, self.netlist, self.corner, chunk, self.folder / group,
                                    f"deck{first + index}") for index, chunk in enumerate(chunks)]
        values = {}
        for chunk, future in zip(chunks, futures):
            chunk_values, seconds = future.result()
            self.trials += len(chunk)
            self.seconds += seconds
            for trial, value in zip(chunk, chunk_values):
                values[id(trial)] = value
        return [values[id(trial)] for trial in trials]

    def operating_points(self, states):
        """DC supply current and outputs of each state, one operating point with a copy of the cell per state.

        A state is (when, input bits by node, output bits by node, nodeset values by the node's name in its copy).
        """
        outputs = self.fixture.outputs
        lines = [f"leakage of {self.cell.name} at {self.corner.name}", spice.header(self.corner).rstrip(), f".include {self.netlist}"]
        for index, (_, inputs, _, nodeset) in enumerate(states):
            lines.append(f"vdd{index} vdd{index} 0 {{vdd}}")
            lines += [f"v{name}{index} {name}{index} 0 {level(self.corner, inputs[name]):g}" for name in self.fixture.inputs]
            ports = [deck.node(port) for port in self.cell.ports]
            lines.append(f"xstate{index} {' '.join(port if port == '0' else f'{port}{index}' for port in ports)} {self.cell.name}")
            lines += [f"{self.fixture.load(name)}{index} {name}{index} 0 {LIGHT:g}" for name in outputs]
            if nodeset:
                lines.append(".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in nodeset.items()))
        lines += [".control", "op"]
        for index in range(len(states)):
            lines += [f"let state{index} = i(vdd{index})", f"echo \"result {index} supply $&state{index}\""]
            for name in outputs:
                variable = f"level{index}" if len(outputs) == 1 else f"level{index}_{name}"
                lines += [f"let {variable} = v({name}{index})", f"echo \"result {index} {name} $&{variable}\""]
        lines += ["quit", ".endc", ".end", ""]
        log, seconds = self.pool.submit(spice.run, "\n".join(lines), self.folder / "power", "leakage").result()
        self.trials += 1
        self.seconds += seconds
        found = spice.results(log, [(index, name) for index in range(len(states)) for name in ("supply", *outputs)],
                              self.folder / "power" / "leakage.sp")
        leakage = {}
        for index, (when, _, bits, _) in enumerate(states):
            for name, bit in bits.items():
                if not right(self.corner, found[index, name], bit):
                    raise spice.CharacteriseError(f"{self.cell.name} at {self.corner.name}: the operating point of {when} "
                                                  f"lost {name}")
            leakage[when] = -self.corner.vdd * found[index, "supply"]
        return leakage

    def budget(self, started):
        return {"trials": self.trials, "cpu_s": round(self.seconds, 1), "wall_s": round(time.monotonic() - started, 1)}


class Cell(Work):
    """A clocked register of one or more bits, each a D input and a Q output on one CLK."""

    def __init__(self, cell, corner, folder, pool, netlist=None):
        super().__init__(cell, corner, folder, pool, netlist)
        outputs = [port for port in cell.ports if cell.directions.get(port) == "output"]
        datas = [port for port in cell.ports if cell.directions.get(port) == "input" and port != "CLK"]
        if len(outputs) != len(datas) or not outputs:
            raise spice.CharacteriseError(f"{cell.name} has {len(datas)} data inputs for {len(outputs)} outputs")
        single = len(outputs) == 1
        # measurements of a bank carry the bit's number; those of a single register carry none
        self.bits = [(output, data, deck.node(output), deck.node(data), "" if single else f"_{index}")
                     for index, (output, data) in enumerate(zip(outputs, datas))]

    def data_waves(self, data):
        return {d: data for _, _, _, d, _ in self.bits}

    def output_loads(self, load=LIGHT):
        return {q: load for _, _, q, _, _ in self.bits}

    # delay, transition and output energy

    def delay_trial(self, slew, load):
        vdd = self.corner.vdd
        data = wave(0.0, [(EDGE_A + QUIET_DATA, vdd, DATA_SLEW), (EDGE_B + QUIET_DATA, 0.0, DATA_SLEW)])
        trial = Trial({"clk": clock(self.corner, slew, (EDGE_A, EDGE_B, EDGE_C), (HIGH, HIGH, HIGH)), **self.data_waves(data)},
                      self.output_loads(load), EDGE_C + HIGH)
        for edge, time, sense in (("rise", EDGE_B, "rise"), ("fall", EDGE_C, "fall")):
            for _, _, q, _, tag in self.bits:
                for share in (0.2, 0.5, 0.8):
                    trial.crossing(f"{edge}_{round(share * 100)}{tag}", f"v({q})", share * vdd, sense, after=time - ramp(slew))
            start = time - ramp(slew) / 2
            trial.charge(f"{edge}_charge", "vdd", start, start + HIGH)
            for _, _, q, _, tag in self.bits:
                trial.at(f"{edge}_end{tag}", f"v({q})", time + HIGH - ramp(slew))
        return trial

    def others_low_trial(self, slew, load):
        """A bank's bits written 0 one at a time while every other bit holds 0.

        The first edge stores 1 in bit 0 alone, and each later edge moves the 1 on to the next bit, so that edge
        index + 1 writes 0 into bit index.
        """
        vdd = self.corner.vdd
        edges = [EDGE_A + index * (EDGE_B - EDGE_A) for index in range(len(self.bits) + 1)]
        waves = {"clk": clock(self.corner, slew, edges, [HIGH] * len(edges))}
        for index, (_, _, _, d, _) in enumerate(self.bits):
            steps = [(edges[index - 1] + QUIET_DATA, vdd, DATA_SLEW)] if index else []
            waves[d] = wave(vdd if index == 0 else 0.0, steps + [(edges[index] + QUIET_DATA, 0.0, DATA_SLEW)])
        trial = Trial(waves, self.output_loads(load), edges[-1] + HIGH)
        trial.edges = edges[1:]
        for (_, _, q, _, tag), time in zip(self.bits, trial.edges):
            trial.at(f"low_start{tag}", f"v({q})", time - ramp(slew))
            for share in (0.2, 0.5, 0.8):
                trial.crossing(f"low_fall_{round(share * 100)}{tag}", f"v({q})", share * vdd, "fall", after=time - ramp(slew))
            trial.at(f"low_end{tag}", f"v({q})", time + HIGH - ramp(slew))
        return trial

    def others_low(self):
        """Fall delay and transition tables of each bit of a bank written 0 while every other bit holds 0."""
        trials = [self.others_low_trial(slew, load) for slew in SLEWS for load in LOADS]
        values = self.run_split("others_low", trials, 7)
        found = []
        for bit, (output, _, _, _, tag) in enumerate(self.bits):
            tables = {"cell_fall": [], "fall_transition": []}
            for index, slew in enumerate(SLEWS):
                for name in tables:
                    tables[name].append([])
                for load_index, load in enumerate(LOADS):
                    position = index * len(LOADS) + load_index
                    value, time = values[position], trials[position].edges[bit]
                    if not (right(self.corner, value[f"low_start{tag}"], 1) and right(self.corner, value[f"low_end{tag}"], 0)):
                        raise spice.CharacteriseError(f"{self.cell.name} at {self.corner.name}: {output} did not fall alone "
                                                      f"at slew {slew / NS:.4g} ns and load {load / PF:.4g} pF in "
                                                      f"{self.folder / 'others_low'}")
                    tables["cell_fall"][-1].append(value[f"low_fall_50{tag}"] - time)
                    tables["fall_transition"][-1].append(abs(value[f"low_fall_80{tag}"] - value[f"low_fall_20{tag}"]))
            found.append(tables)
        return found

    def delay(self):
        """Delay and transition tables and the output energy of each bit, the energy shared evenly between the bits."""
        trials = [self.delay_trial(slew, load) for slew in SLEWS for load in LOADS]
        values = self.run_split("delay", trials, 7)
        vdd, count = self.corner.vdd, len(self.bits)
        found = []
        for output, _, _, _, tag in self.bits:
            tables = {name: [] for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
            energy = {"rise": [], "fall": []}
            for index, slew in enumerate(SLEWS):
                for name in tables:
                    tables[name].append([])
                for edge in energy:
                    energy[edge].append([])
                for load_index, load in enumerate(LOADS):
                    value = values[index * len(LOADS) + load_index]
                    for edge, time, bit in (("rise", EDGE_B, 1), ("fall", EDGE_C, 0)):
                        if not right(self.corner, value[f"{edge}_end{tag}"], bit):
                            raise spice.CharacteriseError(f"{self.cell.name} at {self.corner.name}: {output} did not {edge} "
                                                          f"at slew {slew / NS:.4g} ns and load {load / PF:.4g} pF in "
                                                          f"{self.folder / 'delay'}")
                        tables[f"cell_{edge}"][-1].append(value[f"{edge}_50{tag}"] - time)
                        tables[f"{edge}_transition"][-1].append(abs(value[f"{edge}_80{tag}"] - value[f"{edge}_20{tag}"]))
                        drawn = -vdd * value[f"{edge}_charge"] / count
                        energy[edge][-1].append(drawn - (load * vdd ** 2 if bit else 0.0))
            found.append((tables, energy))
        return found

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
        trial = Trial({"clk": wave(0.0, [(time, value, slew) for time, value in clock_edges]),
                       **self.data_waves(wave(0.0, [(time, value, slew) for time, value in data_edges]))},
                      self.output_loads(), times[11] + step)
        events = [("clock_rise_low", times[2]), ("clock_fall_low", times[3]), ("data_rise_low", times[4]),
                  ("data_fall_low", times[5]), ("clock_rise_high", times[9]), ("clock_fall_high", times[10]),
                  ("data_fall_high", times[10] + step / 2), ("data_rise_high", times[11])]
        trial.windows = {}
        for name, time in events:
            start = time - ramp(slew) / 2
            trial.windows[name] = (step / 2 if name in ("clock_fall_high", "data_fall_high") else step) - 0.1 * NS
            trial.charge(f"{name}_supply", "vdd", start, start + trial.windows[name])
            sources = [("vclk", "")] if name.startswith("clock") else [(f"v{d}", tag) for _, _, _, d, tag in self.bits]
            for source, tag in sources:
                trial.charge(f"{name}_input{tag}", source, start, start + ramp(slew) + 0.1 * NS)
        for _, _, q, _, tag in self.bits:
            trial.at(f"q_low{tag}", f"v({q})", times[7] - 0.1 * NS)
            trial.at(f"q_high{tag}", f"v({q})", times[11] + step - 0.01 * NS)
        trial.step = JUDGE_STEP
        return trial

    def inner_nodes(self):
        """The nets of the cell that are not its ports, with those of its subcircuits named by instance as ngspice does."""
        return sorted(subcircuit_nodes(self.netlist.read_text(), self.cell.name))

    def state_name(self, clock_bit, data_bit, q):
        """The leakage state as a when, every bit of a bank at the same D and Q."""
        terms = [f"{'' if clock_bit else '!'}CLK"]
        for output, data, *_ in self.bits:
            terms += [f"{'' if data_bit else '!'}{data}", f"{'' if q else '!'}{output}"]
        return "&".join(terms)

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
                states.append((self.state_name(pins["clock"], pins["data"], q), pins["clock"], pins["data"], q,
                               time + hold - 0.1 * NS))
        trial = Trial({"clk": wave(0.0, edges["clock"]), **self.data_waves(wave(0.0, edges["data"]))}, self.output_loads(),
                      EDGE_A + len(plan) * hold, step=20e-12)
        nodes = self.inner_nodes()
        for index, (*_, end) in enumerate(states):
            for _, _, q, _, tag in self.bits:
                trial.at(f"q_{index}{tag}", f"v({q})", end)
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
        points = []
        for index, (when, clock_bit, data_bit, q, _) in enumerate(states):
            for output, _, _, _, tag in self.bits:
                if not right(self.corner, value[f"q_{index}{tag}"], q):
                    raise spice.CharacteriseError(f"{self.cell.name} at {self.corner.name}: the transient did not reach {when}")
            nodeset = {f"{q_node}{index}": value[f"q_{index}{tag}"] for _, _, q_node, _, tag in self.bits}
            nodeset.update({f"xstate{index}.{node}": value[f"node{node_index}_{index}"] for node_index, node in enumerate(nodes)})
            inputs = {"clk": clock_bit, **{d: data_bit for _, _, _, d, _ in self.bits}}
            points.append((when, inputs, {q_node: q for _, _, q_node, _, _ in self.bits}, nodeset))
        return self.operating_points(points)

    def power(self):
        leakage = self.leakage()
        energy, capacitance = self.inputs(SLEWS, sum(leakage.values()) / len(leakage))
        return leakage, energy, capacitance

    def inputs(self, slews, mean):
        """Input energy per slew and input capacitance at the first, less the leakage over each window.

        A D edge of a bank moves every bit at once, and each bit's D takes an even share of the energy.
        """
        trials = [self.power_trial(slew) for slew in slews]
        values = self.run_split("power", trials, 4)
        vdd, count = self.corner.vdd, len(self.bits)
        quiet = [f"!{data}&!{output}" for output, data, *_ in self.bits]
        busy = [f"{data}&{output}" for output, data, *_ in self.bits]
        energy = {"CLK": [{"when": "&".join(quiet), "rise": [], "fall": []}, {"when": "&".join(busy), "rise": [], "fall": []}]}
        for output, data, *_ in self.bits:
            energy[data] = [{"when": f"!CLK&!{output}", "rise": [], "fall": []}, {"when": f"!CLK&{output}", "rise": [], "fall": []}]
        capacitance = {}
        for slew_index, (trial, value) in enumerate(zip(trials, values)):
            for output, _, _, _, tag in self.bits:
                if not (right(self.corner, value[f"q_low{tag}"], 0) and right(self.corner, value[f"q_high{tag}"], 1)):
                    raise spice.CharacteriseError(f"{self.cell.name} at {self.corner.name}: the power trial did not write {output}")
            pins = [("CLK", "clock", "", 1)] + [(data, "data", tag, count) for _, data, _, _, tag in self.bits]
            for pin, prefix, tag, share in pins:
                for group, state in zip(energy[pin], ("low", "high")):
                    for edge in ("rise", "fall"):
                        event = f"{prefix}_{edge}_{state}"
                        group[edge].append((-vdd * value[f"{event}_supply"] - mean * trial.windows[event]) / share)
                if slew_index == 0:
                    capacitance[pin] = {edge: sum(abs(value[f"{prefix}_{edge}_{state}_input{tag}"]) for state in ("low", "high"))
                                        / 2 / vdd for edge in ("rise", "fall")}
        return energy, capacitance

    # constraints

    def constraint_trial(self, clock_slew, data_slew, kind, edge, offsets, race="write"):
        """Each D makes its edge (rise or fall) its own offset before CLK (setup) or after it (hold, dq).

        In a write race CLK captures the value that D leaves in a hold trial or reaches in a setup trial, against the
        opposite stored value. In a race without a write Q already holds what CLK captures. A window trial is a hold
        trial without a write whose D stays put, and reads the end of the pulse that the D edge would pass.
        """
        vdd, bit = self.corner.vdd, int(edge == "rise")
        final = {"setup": bit, "dq": bit, "hold": 1 - bit, "window": 1 - bit}[kind]
        stored = final if race == "quiet" else 1 - final
        waves, times = {"clk": clock(self.corner, clock_slew, (EDGE_A, EDGE_B), (HIGH, HIGH))}, []
        for (_, _, _, d, _), offset in zip(self.bits, offsets, strict=True):
            edges = []
            if kind in ("hold", "setup") and stored != 1 - bit:
                edges.append((EDGE_A + QUIET_DATA, level(self.corner, 1 - bit), data_slew))
            time = EDGE_B - offset if kind == "setup" else EDGE_B + offset
            if kind != "window":
                edges.append((time, level(self.corner, bit), data_slew))
            waves[d] = wave(level(self.corner, stored), edges)
            times.append(time)
        trial = Trial(waves, self.output_loads(), EDGE_B + SETTLE + 0.02 * NS)
        sense = "rise" if final else "fall"
        for _, _, q, _, tag in self.bits:
            trial.at(f"q_end{tag}", f"v({q})", EDGE_B + SETTLE)
            if race == "write":
                trial.crossing_if(f"q_time{tag}", f"v({q})", vdd / 2, sense, (f"q_end{tag}", ">" if final else "<", vdd / 2),
                                  after=EDGE_B - ramp(clock_slew))
            else:
                trial.extreme(f"q_far{tag}", "min" if final else "max", f"v({q})", EDGE_B - ramp(clock_slew) / 2, EDGE_B + SETTLE)
        if kind == "window":
            node, node_sense = self.cell.window_end[edge]
            trial.crossing("window_end", f"v(xdut.{node})", vdd / 2, node_sense, after=EDGE_B - ramp(clock_slew))
            for index, (node, node_sense) in enumerate(self.cell.reset):
                trial.crossing(f"reset{index}", f"v(xdut.{node})", vdd / 2, node_sense, after=EDGE_B + HIGH - ramp(clock_slew))
        trial.d_times, trial.final, trial.step = times, final, JUDGE_STEP
        return trial

    def passes(self, trial, value, limit=None, tag=""):
        if not right(self.corner, value[f"q_end{tag}"], trial.final):
            return False
        if f"q_far{tag}" in value:
            return right(self.corner, value[f"q_far{tag}"], trial.final)
        if limit is not None:
            return f"q_time{tag}" in value and value[f"q_time{tag}"] - EDGE_B <= limit
        return True

    def bit_trials(self, asked, parts):
        """Whether each (search, offset) passes, one trial carrying a value of every bit for the same key and race.

        A search carries its bit, its key (data slew, clock slew, kind, edge), its race and its limit.
        """
        packs = {}
        for position, (found, value) in enumerate(asked):
            packs.setdefault((found.key, found.race), {}).setdefault(found.bit, []).append((position, value))
        trials, owners = [], []
        for (key, race), by_bit in packs.items():
            for index in range(max(len(entries) for entries in by_bit.values())):
                chosen = {bit: entries[index] for bit, entries in by_bit.items() if index < len(entries)}
                spare = next(iter(chosen.values()))[1]
                offsets = [chosen[bit][1] if bit in chosen else spare for bit in range(len(self.bits))]
                trials.append(self.constraint_trial(key[1], key[0], key[2], key[3], offsets, race))
                owners.append(chosen)
        values = self.run_split("constraints", trials, parts)
        passed = [None] * len(asked)
        for trial, value, chosen in zip(trials, values, owners):
            for bit, (position, _) in chosen.items():
                passed[position] = self.passes(trial, value, asked[position][0].limit, self.bits[bit][4])
        return passed

    def constraints(self, delays):
        """Setup and hold tables of each bit, the bits' searches of a grid point and race run in the same trials."""
        bits = range(len(self.bits))
        clkq = [{(slew, edge): tables[f"cell_{edge}"][SLEWS.index(slew)][0] for slew in CONSTRAINT_SLEWS for edge in ("rise", "fall")}
                for tables, _ in delays]
        points = [(data_slew, clock_slew) for data_slew in CONSTRAINT_SLEWS for clock_slew in CONSTRAINT_SLEWS]
        # d-q at each point, with D at the push-out limit near its least, and the windows at each clock slew
        reference = [self.constraint_trial(clock_slew, data_slew, "dq", edge, [PUSH_OUT * clkq[bit][clock_slew, edge] for bit in bits])
                     for data_slew, clock_slew in points for edge in ("rise", "fall")]
        reference += [self.constraint_trial(clock_slew, CONSTRAINT_SLEWS[0], "window", edge, [0.0] * len(self.bits), "quiet")
                      for clock_slew in CONSTRAINT_SLEWS for edge in ("rise", "fall")]
        values = self.run_split("constraints", reference, len(points))
        dqs, windows, resets = [{} for _ in bits], {}, []
        written = [(data_slew, clock_slew, edge) for data_slew, clock_slew in points for edge in ("rise", "fall")]
        for trial, value, key in zip(reference[:len(written)], values, written):
            for bit, (_, _, _, _, tag) in enumerate(self.bits):
                if f"q_time{tag}" in value:
                    dqs[bit][key] = value[f"q_time{tag}"] - trial.d_times[bit]
                else:
                    # the window can close before D at the push-out limit gets through, and the setup bracket then
                    # starts with D at the CLK edge
                    dqs[bit][key] = PUSH_OUT * clkq[bit][key[1:]]
        for value, (clock_slew, edge) in zip(values[len(written):], [(slew, edge) for slew in CONSTRAINT_SLEWS for edge in ("rise", "fall")]):
            windows[clock_slew, edge] = value["window_end"] - EDGE_B
            if clock_slew == PULSE_SLEW:
                resets += [value[f"reset{index}"] - EDGE_B - HIGH for index in range(len(self.cell.reset))]
        # the chain's rest after CLK falls, at the pulse width's slew; without chain nodes the search starts at its floor
        reset = max(resets) if resets else 0.0
        plans = {}
        for bit in bits:
            for data_slew, clock_slew in points:
                for edge in ("rise", "fall"):
                    dq, limit = dqs[bit][data_slew, clock_slew, edge], PUSH_OUT * clkq[bit][clock_slew, edge]
                    for kind, plan in brackets(windows[clock_slew, edge], dq, limit).items():
                        plans[bit, data_slew, clock_slew, kind, edge] = plan

        def label(bit, key, race):
            data_slew, clock_slew, kind, edge = key
            return (f"{self.cell.name}{self.bits[bit][4]} {self.corner.name} {kind} ({race}) {edge} at clock slew "
                    f"{clock_slew / NS:.4g} ns, data slew {data_slew / NS:.4g} ns in {self.folder / 'constraints'}")

        def simulate(asked):
            return self.bit_trials(asked, len(points))

        def make(bit, key, race, centre, limit):
            found = search.Search(label(bit, key, race), centre)
            found.bit, found.key, found.race, found.limit, found.centre = bit, key, race, limit, centre
            return found

        # the first point pays for the bracket moves, and the others start where it ended, shifted by its error
        results, shifts = {}, {}
        for batch in (points[:1], points[1:]):
            searches = [make(key[0], key[1:], race, centre + shifts.get((key[0], *key[3:]), 0.0), limit)
                        for key, (race, centre, limit) in plans.items() if key[1:3] in batch]
            search.run(searches, simulate)
            for found in searches:
                results[found.bit, *found.key] = found.result
                shifts.setdefault((found.bit, *found.key[2:]), found.result - found.centre)
            # hold after a write, tried at the hold without one and searched above it only where it fails there
            holds = [key for key in results if key[1:3] in batch and key[3] == "hold"]
            tried = simulate([(make(key[0], key[1:], "write", results[key], None), results[key]) for key in holds])
            later = [make(key[0], key[1:], "write", results[key] + search.BRACKET / 2, None)
                     for key, passed in zip(holds, tried) if not passed]
            search.run(later, simulate)
            for found in later:
                results[found.bit, *found.key] = max(results[found.bit, *found.key], found.result)
        tables = []
        for bit in bits:
            table = {"setup": {"rise": [], "fall": []}, "hold": {"rise": [], "fall": []}}
            for kind in table:
                for edge in ("rise", "fall"):
                    table[kind][edge] = [[results[bit, data_slew, clock_slew, kind, edge] for clock_slew in CONSTRAINT_SLEWS]
                                         for data_slew in CONSTRAINT_SLEWS]
            tables.append(table)
        return tables, clkq, reset

    # pulse width

    def pulse_trial(self, kind, width, setups):
        """CLK high for width with each D at its setup time, or CLK low for width before a write, for both Q edges."""
        vdd, slew = self.corner.vdd, PULSE_SLEW
        if kind == "high":
            clock_wave = clock(self.corner, slew, (EDGE_A, EDGE_B, EDGE_C), (HIGH, width, width))
            waves = {d: wave(0.0, [(EDGE_B - setup["rise"], vdd, PULSE_SLEW), (EDGE_C - setup["fall"], 0.0, PULSE_SLEW)])
                     for (_, _, _, d, _), setup in zip(self.bits, setups, strict=True)}
            checks = (EDGE_C - 0.5 * NS, EDGE_C + SETTLE)
        else:
            second = EDGE_B + HIGH + width
            clock_wave = wave(0.0, [(EDGE_A, vdd, slew), (EDGE_B - width, 0.0, slew), (EDGE_B, vdd, slew),
                                    (EDGE_B + HIGH, 0.0, slew), (second, vdd, slew)])
            waves = self.data_waves(wave(vdd, [(EDGE_A + QUIET_DATA, 0.0, DATA_SLEW), (EDGE_B + HIGH - 0.3 * NS, vdd, DATA_SLEW)]))
            checks = (second - 0.05 * NS, second + SETTLE)
        trial = Trial({"clk": clock_wave, **waves}, self.output_loads(), checks[1] + 0.02 * NS)
        for _, _, q, _, tag in self.bits:
            trial.at(f"q_first{tag}", f"v({q})", checks[0])
            trial.at(f"q_second{tag}", f"v({q})", checks[1])
        trial.kind, trial.step = kind, JUDGE_STEP
        return trial

    def pulse_passes(self, trial, value):
        first, second = (1, 0) if trial.kind == "high" else (0, 1)
        return all(right(self.corner, value[f"q_first{tag}"], first) and right(self.corner, value[f"q_second{tag}"], second)
                   for *_, tag in self.bits)

    def pulse_width(self, setup_tables, clkq, reset):
        setups = [{edge: tables["setup"][edge][0][0] for edge in ("rise", "fall")} for tables in setup_tables]
        floor = ramp(PULSE_SLEW) + PULSE_FLOOR
        high = search.Search(f"{self.cell.name} {self.corner.name} CLK high width in {self.folder / 'pulse'}",
                             max(delays[PULSE_SLEW, edge] for delays in clkq for edge in ("rise", "fall")), floor=floor)
        low = search.Search(f"{self.cell.name} {self.corner.name} CLK low width in {self.folder / 'pulse'}", reset, floor=floor)
        high.kind, low.kind = "high", "low"

        def simulate(asked):
            trials = [self.pulse_trial(found.kind, value, setups) for found, value in asked]
            return [self.pulse_passes(trial, value) for trial, value in zip(trials, self.run_split("pulse", trials, 2))]

        search.run([high, low], simulate)
        return {"high": [high.result], "low": [low.result]}


def characterise(cell, corner, folder, pool, netlist=None):
    """Every group of a register or bank at one corner, as the result dict that the Liberty writer reads."""
    work = Cell(cell, corner, folder, pool, netlist)
    started = time.monotonic()
    with ThreadPoolExecutor(3) as side:
        power = side.submit(work.power)
        delay = side.submit(work.delay)
        # a bit written alone discharges PN faster than four together, so a bank has a second table for that case
        others_low = side.submit(work.others_low) if len(work.bits) > 1 else None
        leakage, input_energy, capacitance = power.result()
        delays = delay.result()
    mean_leakage = sum(leakage.values()) / len(leakage)
    count = len(work.bits)
    for _, q_energy in delays:
        for edge in q_energy:
            q_energy[edge] = [[value - mean_leakage * HIGH / count for value in row] for row in q_energy[edge]]
    if count > 1:
        # a cycle that writes one bit of a bank pays the whole clock, so each bit's energy holds the clock energy of a
        # cycle without a write, less the share that its own write trial already gave it
        quiet = [sum(group["rise"][index] for group in input_energy["CLK"]) / len(input_energy["CLK"]) for index in range(len(SLEWS))]
        for _, q_energy in delays:
            for edge in q_energy:
                q_energy[edge] = [[value + quiet[index] * (count - 1) / count for value in row] for index, row in enumerate(q_energy[edge])]
    constraints, clkq, reset = work.constraints(delays)
    pulse = work.pulse_width(constraints, clkq, reset)
    drive = cell.name.rsplit("_", 1)[1]
    if len(work.bits) == 1:
        (delay_tables, q_energy), = delays
        timing = {"clk_to_q": delay_tables, "q_energy_j": q_energy, "setup_s": constraints[0]["setup"],
                  "hold_s": constraints[0]["hold"]}
    else:
        outputs = [output for output, *_ in work.bits]
        datas = [data for _, data, *_ in work.bits]
        timing = {"clk_to_q": dict(zip(outputs, [tables for tables, _ in delays])),
                  "q_energy_j": dict(zip(outputs, [energy for _, energy in delays])),
                  "setup_s": dict(zip(datas, [tables["setup"] for tables in constraints])),
                  "hold_s": dict(zip(datas, [tables["hold"] for tables in constraints])),
                  "clk_to_q_others_low": dict(zip(outputs, others_low.result()))}
    return {
        "cell": cell.name,
        "kind": cell.kind,
        "corner": corner_record(corner),
        "area_um2": cell.area(),
        "footprint": cell.footprint,
        "pins": cell.pins(),
        "axes": {"slew_s": SLEWS, "load_f": LOADS, "clock_slew_s": CONSTRAINT_SLEWS,
                 "data_slew_s": CONSTRAINT_SLEWS, "pulse_slew_s": [PULSE_SLEW]},
        **timing,
        "min_pulse_width_s": pulse,
        "capacitance_f": capacitance,
        "input_energy_j": input_energy,
        "leakage_w": leakage,
        "limits": {"CLK_max_transition_s": CLK_MAX_TRANSITION, "Q_max_capacitance_f": Q_MAX_CAPACITANCE[drive]},
        "budget": work.budget(started),
    }


def corner_record(corner):
    return {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp, "library": corner.library}
