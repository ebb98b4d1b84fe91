import time

from . import search, spice
from .deck import Trial, ramp, wave
from .groups import (CONSTRAINT_SLEWS, EDGE_A, JUDGE_STEP, LIGHT, LOADS, NS, PF, PS, PULSE_FLOOR, PULSE_SLEW, Q_MAX_CAPACITANCE, SETTLE,
                     SLEWS, Work, corner_record, level, right, subcircuit_nodes)

# a latch trial: P pulses at A to set the state, at B and C to write, and stays open after C while D moves.
# P stays open long enough for the slowest write to reach its rail before the next edge.
OPEN = 1.8 * NS
SETTLED_DATA = OPEN + 0.5 * NS
EDGE_B = EDGE_A + OPEN + 1.0 * NS
EDGE_C = EDGE_B + OPEN + 1.0 * NS
# constraint trials close P this long after it opens
CONSTRAINT_HIGH = 1.0 * NS


def enable(corner, slew, edges, highs, skews=None):
    """P pulsing high at each edge for its high time, and PN its complement with the same slew, each pulse's skew later.

    A high time of None leaves P open to the end of the trial.
    """
    p_steps, pn_steps = [], []
    for edge, high, skew in zip(edges, highs, skews or [0.0] * len(edges), strict=True):
        p_steps.append((edge, corner.vdd, slew))
        pn_steps.append((edge + skew, 0.0, slew))
        if high is not None:
            p_steps.append((edge + high, 0.0, slew))
            pn_steps.append((edge + high + skew, corner.vdd, slew))
    return {"p": wave(0.0, p_steps), "pn": wave(corner.vdd, pn_steps)}


class Latch(Work):
    """The CSP3L latch, open while P is high and PN low."""

    # delay, transition and output energy

    def delay_trial(self, slew, load):
        """P opens at B and C with D settled, then D rises and falls while P stays open; P and D share the slew."""
        vdd = self.corner.vdd
        data_rise, data_fall = EDGE_C + OPEN, EDGE_C + 2 * OPEN
        stop = EDGE_C + 3 * OPEN
        data = wave(0.0, [(EDGE_A + SETTLED_DATA, vdd, slew), (EDGE_B + SETTLED_DATA, 0.0, slew), (data_rise, vdd, slew),
                          (data_fall, 0.0, slew)])
        trial = Trial({**enable(self.corner, slew, (EDGE_A, EDGE_B, EDGE_C), (OPEN, OPEN, None)), "d": data}, {"q": load}, stop)
        window = OPEN - ramp(slew)
        # each arc by its pin and the edge of Q
        for name, time, sense in (("p_rise", EDGE_B, "rise"), ("p_fall", EDGE_C, "fall"), ("d_rise", data_rise, "rise"),
                                  ("d_fall", data_fall, "fall")):
            for share in (0.2, 0.5, 0.8):
                trial.crossing(f"{name}_{round(share * 100)}", "v(q)", share * vdd, sense, after=time - ramp(slew), which=1)
            start = time - ramp(slew) / 2
            trial.charge(f"{name}_charge", "vdd", start, start + window)
            trial.at(f"{name}_end", "v(q)", start + window)
        trial.window = window
        return trial

    def delay(self):
        trials = [self.delay_trial(slew, load) for slew in SLEWS for load in LOADS]
        values = self.run_split("delay", trials, 7)
        vdd = self.corner.vdd
        arcs = {pin: {name: [] for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")} for pin in ("P", "D")}
        energy = {pin: {"rise": [], "fall": []} for pin in ("P", "D")}
        times = {"p_rise": EDGE_B, "p_fall": EDGE_C, "d_rise": EDGE_C + OPEN, "d_fall": EDGE_C + 2 * OPEN}
        for index, slew in enumerate(SLEWS):
            for pin in arcs:
                for name in arcs[pin]:
                    arcs[pin][name].append([])
                for edge in ("rise", "fall"):
                    energy[pin][edge].append([])
            for load_index, load in enumerate(LOADS):
                trial, value = trials[index * len(LOADS) + load_index], values[index * len(LOADS) + load_index]
                for name, time in times.items():
                    pin, edge = name[0].upper(), name[2:]
                    bit = int(edge == "rise")
                    if not right(self.corner, value[f"{name}_end"], bit):
                        raise spice.CharacteriseError(f"{self.cell.name} at {self.corner.name}: Q did not {edge} after {pin} at "
                                                      f"slew {slew / NS:.4g} ns and load {load / PF:.4g} pF in {self.folder / 'delay'}")
                    arcs[pin][f"cell_{edge}"][-1].append(value[f"{name}_50"] - time)
                    arcs[pin][f"{edge}_transition"][-1].append(abs(value[f"{name}_80"] - value[f"{name}_20"]))
                    drawn = -vdd * value[f"{name}_charge"]
                    energy[pin][edge][-1].append(drawn - (load * vdd ** 2 if bit else 0.0))
        return arcs, energy, trials[0].window

    # input capacitance, input energy and leakage

    def power_trial(self, slew):
        """Quiet P pulses and D edges in both states of Q, each with its own window, as in the register's power trial."""
        vdd, step = self.corner.vdd, 2.2 * NS
        times = [EDGE_A + index * step for index in range(12)]
        # P pulses: writes 0, quiet with D = Q = 0, writes 1, quiet with D = Q = 1
        pulses = [times[0], times[2], times[7], times[9]]
        data_edges = [(times[4], vdd), (times[5], 0), (times[6], vdd), (times[10] + step / 2, 0), (times[11], vdd)]
        trial = Trial({**enable(self.corner, slew, pulses, [step] * 4), "d": wave(0.0, [(time, value, slew) for time, value in data_edges])},
                      {"q": LIGHT}, times[11] + step)
        events = [("p_rise_low", times[2]), ("p_fall_low", times[3]), ("d_rise_low", times[4]), ("d_fall_low", times[5]),
                  ("p_rise_high", times[9]), ("p_fall_high", times[10]), ("d_fall_high", times[10] + step / 2),
                  ("d_rise_high", times[11])]
        trial.windows = {}
        for name, time in events:
            start = time - ramp(slew) / 2
            trial.windows[name] = (step / 2 if name in ("p_fall_high", "d_fall_high") else step) - 0.1 * NS
            trial.charge(f"{name}_supply", "vdd", start, start + trial.windows[name])
            for source in (("vp", "vpn") if name.startswith("p") else ("vd",)):
                trial.charge(f"{name}_{source}", source, start, start + ramp(slew) + 0.1 * NS)
        trial.at("q_low", "v(q)", times[7] - 0.1 * NS)
        trial.at("q_high", "v(q)", times[11] + step - 0.01 * NS)
        trial.step = JUDGE_STEP
        return trial

    def leakage(self):
        """Every state that the latch can hold, walked through by a transient that reads every inner node at its end.

        One operating point per state then starts from those node voltages, since Q alone does not pick the keeper's
        state.
        """
        hold = 2.4 * NS
        plan = [("p", 1, True), ("d", 1, True), ("p", 0, True), ("d", 0, True), ("p", 1, False), ("p", 0, True), ("d", 1, True)]
        edges, levels, q, states = {"p": [], "d": []}, {"p": 0, "d": 0}, 0, []
        for index, (pin, value, kept) in enumerate(plan):
            time = EDGE_A + index * hold
            edges[pin].append((time, level(self.corner, value), SLEWS[0]))
            levels[pin] = value
            if levels["p"]:
                q = levels["d"]
            if kept:
                when = f"{'' if levels['p'] else '!'}P&{'' if levels['d'] else '!'}D&{'' if q else '!'}Q"
                states.append((when, dict(levels), q, time + hold - 0.1 * NS))
        pn = [(time, self.corner.vdd - value, slew) for time, value, slew in edges["p"]]
        trial = Trial({"p": wave(0.0, edges["p"]), "pn": wave(self.corner.vdd, pn), "d": wave(0.0, edges["d"])}, {"q": LIGHT},
                      EDGE_A + len(plan) * hold, step=20e-12)
        nodes = sorted(subcircuit_nodes(self.netlist.read_text(), self.cell.name))
        for index, (*_, end) in enumerate(states):
            trial.at(f"q_{index}", "v(q)", end)
            for node_index, node in enumerate(nodes):
                trial.at(f"node{node_index}_{index}", f"v(xdut.{node})", end)
        value, = self.run_split("power", [trial], 1)
        points = []
        for index, (when, pins, q, _) in enumerate(states):
            if not right(self.corner, value[f"q_{index}"], q):
                raise spice.CharacteriseError(f"{self.cell.name} at {self.corner.name}: the transient did not reach {when}")
            nodeset = {f"q{index}": value[f"q_{index}"]}
            nodeset.update({f"xstate{index}.{node}": value[f"node{node_index}_{index}"] for node_index, node in enumerate(nodes)})
            points.append((when, {"p": pins["p"], "pn": 1 - pins["p"], "d": pins["d"]}, {"q": q}, nodeset))
        return self.operating_points(points)

    def inputs(self, slews, mean):
        """Input energy per slew and the capacitance of D, P and PN at the first, less the leakage over each window.

        P and PN switch together, so the energy of a pulse edge is given on P.
        """
        trials = [self.power_trial(slew) for slew in slews]
        values = self.run_split("power", trials, 4)
        vdd = self.corner.vdd
        energy = {"P": [{"when": "!D&!Q", "rise": [], "fall": []}, {"when": "D&Q", "rise": [], "fall": []}],
                  "D": [{"when": "!P&!Q", "rise": [], "fall": []}, {"when": "!P&Q", "rise": [], "fall": []}]}
        capacitance = {}
        for slew_index, (trial, value) in enumerate(zip(trials, values)):
            if not (right(self.corner, value["q_low"], 0) and right(self.corner, value["q_high"], 1)):
                raise spice.CharacteriseError(f"{self.cell.name} at {self.corner.name}: the power trial did not write Q")
            for pin, prefix in (("P", "p"), ("D", "d")):
                for group, state in zip(energy[pin], ("low", "high")):
                    for edge in ("rise", "fall"):
                        event = f"{prefix}_{edge}_{state}"
                        group[edge].append(-vdd * value[f"{event}_supply"] - mean * trial.windows[event])
            if slew_index == 0:
                def charge(event, source):
                    return sum(abs(value[f"{event}_{state}_{source}"]) for state in ("low", "high")) / 2 / vdd
                capacitance["D"] = {"rise": charge("d_rise", "vd"), "fall": charge("d_fall", "vd")}
                capacitance["P"] = {"rise": charge("p_rise", "vp"), "fall": charge("p_fall", "vp")}
                # PN rises as P falls
                capacitance["PN"] = {"rise": charge("p_fall", "vpn"), "fall": charge("p_rise", "vpn")}
        return energy, capacitance

    # constraints

    def constraint_trial(self, enable_slew, data_slew, kind, edge, offset, skew=0.0):
        """D makes its edge offset before P falls (setup) or after it (hold), against the opposite stored value.

        P opens at A with D at the stored value, and the pulse at B has PN skew later than the complement of P. In a setup trial D reaches the new value late in the pulse at B, and
        in a hold trial D holds the new value through that pulse and leaves it offset after P falls.
        """
        bit = int(edge == "rise")
        final = bit if kind == "setup" else 1 - bit
        stored = 1 - final
        close = EDGE_B + CONSTRAINT_HIGH
        edges = []
        if kind == "hold":
            edges.append((EDGE_A + SETTLED_DATA, level(self.corner, 1 - bit), data_slew))
        time = close - offset if kind == "setup" else close + offset
        edges.append((time, level(self.corner, bit), data_slew))
        trial = Trial({**enable(self.corner, enable_slew, (EDGE_A, EDGE_B), (OPEN, CONSTRAINT_HIGH), (0.0, skew)),
                       "d": wave(level(self.corner, stored if kind == "setup" else bit), edges)}, {"q": LIGHT}, close + SETTLE + 0.02 * NS)
        trial.at("q_end", "v(q)", close + SETTLE)
        if kind == "hold":
            trial.extreme("q_far", "min" if final else "max", "v(q)", close - ramp(enable_slew) / 2, close + SETTLE)
        trial.final, trial.step = final, JUDGE_STEP
        return trial

    def passes(self, trial, value):
        """Q ends at the value that P captured, and in a hold trial never crosses half the supply after P falls."""
        if not right(self.corner, value["q_end"], trial.final):
            return False
        if "q_far" not in value:
            return True
        return value["q_far"] > self.corner.vdd / 2 if trial.final else value["q_far"] < self.corner.vdd / 2

    def constraints(self, skew, through):
        """Setup and hold against the falling P, the worst over the generator's P to PN skews and none.

        Each is searched with the skew that shortens a setup or lengthens a hold window most, tried once at the other
        end of the range at that value, and searched from there only where it fails.
        """
        points = [(data_slew, enable_slew) for data_slew in CONSTRAINT_SLEWS for enable_slew in CONSTRAINT_SLEWS]
        keys = [(data_slew, enable_slew, kind, edge) for data_slew, enable_slew in points for kind in ("setup", "hold")
                for edge in ("rise", "fall")]
        # a latch driven with exact complements, as the Liberty has it, is one of the cases
        first = {"setup": min(skew["least"], 0.0), "hold": max(skew["greatest"], 0.0)}
        other = {"setup": max(skew["greatest"], 0.0), "hold": min(skew["least"], 0.0)}
        # brackets start near the light-load D to Q delay, moved by the skew where PN closes the fall path, and by a
        # quarter of the P ramp, since a slow P closes the latch before its midpoint
        centres = {}
        for enable_slew in CONSTRAINT_SLEWS:
            for edge in ("rise", "fall"):
                delay = through[f"cell_{edge}"][0][0] + ramp(enable_slew) / 4
                centres[enable_slew, "setup", edge] = delay - (first["setup"] if edge == "fall" else 0.0)
                centres[enable_slew, "hold", edge] = -delay + (first["hold"] if edge == "fall" else 0.0)

        def simulate(asked):
            trials = [self.constraint_trial(found.key[1], found.key[0], found.key[2], found.key[3], value, found.skew)
                      for found, value in asked]
            values = self.run_split("constraints", trials, len(points))
            return [self.passes(trial, value) for trial, value in zip(trials, values)]

        def make(key, centre, shift):
            data_slew, enable_slew, kind, edge = key
            found = search.Search(f"{self.cell.name} {self.corner.name} {kind} {edge} at P slew {enable_slew / NS:.4g} ns, data slew "
                                  f"{data_slew / NS:.4g} ns, PN {shift / PS:+.1f} ps in {self.folder / 'constraints'}", centre)
            found.key, found.centre, found.skew = key, centre, shift
            return found

        # the points of the first data slew pay for the bracket moves, and those of the other start where the point of
        # their P slew ended
        results, shifts = {}, {}
        for batch in (points[:2], points[2:]):
            searches = [make(key, shifts.get(key[1:], centres[key[1:]]), first[key[2]]) for key in keys if key[:2] in batch]
            search.run(searches, simulate)
            for found in searches:
                results[found.key] = found.result
                shifts.setdefault(found.key[1:], found.result)
            tried = [key for key in keys if key[:2] in batch]
            passed = simulate([(make(key, results[key], other[key[2]]), results[key]) for key in tried])
            later = [make(key, results[key] + search.BRACKET / 2, other[key[2]]) for key, fine in zip(tried, passed) if not fine]
            search.run(later, simulate)
            for found in later:
                results[found.key] = max(results[found.key], found.result)
        return {kind: {edge: [[results[data_slew, enable_slew, kind, edge] for enable_slew in CONSTRAINT_SLEWS]
                              for data_slew in CONSTRAINT_SLEWS] for edge in ("rise", "fall")} for kind in ("setup", "hold")}

    # pulse width

    def pulse_trial(self, width):
        """P high for width with D settled, writing 1 and then 0."""
        vdd = self.corner.vdd
        data = wave(0.0, [(EDGE_A + SETTLED_DATA, vdd, PULSE_SLEW), (EDGE_B + SETTLED_DATA, 0.0, PULSE_SLEW)])
        trial = Trial({**enable(self.corner, PULSE_SLEW, (EDGE_A, EDGE_B, EDGE_C), (OPEN, width, width)), "d": data}, {"q": LIGHT},
                      EDGE_C + SETTLE)
        trial.at("q_first", "v(q)", EDGE_C - 0.1 * NS)
        trial.at("q_second", "v(q)", EDGE_C + SETTLE - 0.01 * NS)
        trial.step = JUDGE_STEP
        return trial

    def pulse_width(self, centre):
        high = search.Search(f"{self.cell.name} {self.corner.name} P high width in {self.folder / 'pulse'}", centre,
                             floor=ramp(PULSE_SLEW) + PULSE_FLOOR)

        def simulate(asked):
            trials = [self.pulse_trial(value) for _, value in asked]
            return [right(self.corner, value["q_first"], 1) and right(self.corner, value["q_second"], 0)
                    for value in self.run_split("pulse", trials, 2)]

        search.run([high], simulate)
        return high.result


def characterise(cell, corner, folder, pool, skew, netlist=None, measured=None):
    """Every group of the latch at one corner. measured, if given, receives the pin capacitance as soon as it is known,
    and skew gives the generator's P to PN skew at that corner once the generator has measured it."""
    work = Latch(cell, corner, folder, pool, netlist)
    started = time.monotonic()
    leakage = work.leakage()
    mean = sum(leakage.values()) / len(leakage)
    input_energy, capacitance = work.inputs(SLEWS, mean)
    if measured is not None:
        measured(capacitance)
    arcs, energy, window = work.delay()
    for pin in energy:
        for edge in energy[pin]:
            energy[pin][edge] = [[value - mean * window for value in row] for row in energy[pin][edge]]
    pn_skew = skew()
    constraints = work.constraints(pn_skew, arcs["D"])
    width = work.pulse_width(max(arcs["P"][f"cell_{edge}"][0][0] for edge in ("rise", "fall")))
    drive = cell.name.rsplit("_", 1)[1]
    return {
        "cell": cell.name,
        "kind": cell.kind,
        "corner": corner_record(corner),
        "area_um2": cell.area(),
        "footprint": cell.footprint,
        "pins": cell.pins(),
        "axes": {"slew_s": SLEWS, "load_f": LOADS, "enable_slew_s": CONSTRAINT_SLEWS, "data_slew_s": CONSTRAINT_SLEWS,
                 "pulse_slew_s": [PULSE_SLEW]},
        "p_to_q": arcs["P"],
        "d_to_q": arcs["D"],
        "q_energy_j": energy,
        "pn_skew_s": {"least": pn_skew["least"], "greatest": pn_skew["greatest"]},
        "setup_s": constraints["setup"],
        "hold_s": constraints["hold"],
        "min_pulse_width_s": {"P_high": [width], "PN_low": [width]},
        "capacitance_f": capacitance,
        "input_energy_j": input_energy,
        "leakage_w": leakage,
        "limits": {"Q_max_capacitance_f": Q_MAX_CAPACITANCE[drive]},
        "budget": work.budget(started),
    }
