import time

from . import spice
from .deck import Trial, ramp
from .groups import (CLK_MAX_TRANSITION, EDGE_A, EDGE_B, HIGH, LOADS, NS, PF, SLEWS, Work, clock, corner_record, right)

# the specification's wire load on each of P and PN, beyond the pins of the latches that the generator serves
WIRE_LOAD = 0.010 * PF
# the shared fanout bench puts 1.25 times the wire load on either net, and the skew of its four cases times the latch
BENCH_WIRE = 1.25 * WIRE_LOAD
SKEW_SLEWS = (SLEWS[0], SLEWS[-1])
FANOUT = {"X1": 4, "X2": 8}
# the chain is back at rest well within this time after CLK falls
RELEASE = 1.2 * NS
NETS = ("p", "pn")
# each net's pulse start and end, as the edge of that net
EDGES = {"p": ("rise", "fall"), "pn": ("fall", "rise")}


def limit(latch_capacitance, drive):
    """max_capacitance of P or PN: the pins of a full fanout of latches and the wire load."""
    return FANOUT[drive] * latch_capacitance + WIRE_LOAD


def load_axis(maximum):
    """The register load axis scaled to end at the net's max_capacitance."""
    return [load * maximum / LOADS[-1] for load in LOADS]


class Generator(Work):
    """The shared pulse generator: P and PN pulse once on every rising CLK."""

    def delay_trial(self, slew, loads):
        vdd = self.corner.vdd
        trial = Trial({"clk": clock(self.corner, slew, (EDGE_A, EDGE_B), (HIGH, HIGH))}, dict(zip(NETS, loads)),
                      EDGE_B + HIGH + RELEASE + 0.02 * NS)
        after = EDGE_B - ramp(slew)
        for net in NETS:
            for part, edge in zip(("start", "end"), EDGES[net]):
                for share in (0.2, 0.5, 0.8):
                    trial.crossing(f"{net}_{part}_{round(share * 100)}", f"v({net})", share * vdd, edge, after=after, which=1)
            trial.at(f"{net}_rest", f"v({net})", EDGE_B + HIGH - ramp(slew))
            trial.at(f"{net}_released", f"v({net})", EDGE_B + HIGH + RELEASE)
        start = EDGE_B - ramp(slew) / 2
        trial.charge("pulse_charge", "vdd", start, start + HIGH)
        trial.charge("release_charge", "vdd", start + HIGH, start + HIGH + RELEASE)
        trial.charge("rise_input", "vclk", start, start + ramp(slew) + 0.1 * NS)
        trial.charge("fall_input", "vclk", start + HIGH, start + HIGH + ramp(slew) + 0.1 * NS)
        return trial

    def delay(self, axes):
        """Start and end tables of P and PN, the pulse's internal energy, the release energy and the CLK capacitance."""
        trials = [self.delay_trial(slew, [axes[net][index] for net in NETS]) for slew in SLEWS for index in range(len(LOADS))]
        values = self.run_split("delay", trials, 7)
        vdd = self.corner.vdd
        tables = {net: {name: [] for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")} for net in NETS}
        pulse, release = [], []
        for index, slew in enumerate(SLEWS):
            pulse.append([])
            for net in NETS:
                for name in tables[net]:
                    tables[net][name].append([])
            for load_index in range(len(LOADS)):
                value = values[index * len(LOADS) + load_index]
                for net, rest in (("p", 0), ("pn", 1)):
                    if not (right(self.corner, value[f"{net}_rest"], rest) and right(self.corner, value[f"{net}_released"], rest)):
                        raise spice.CharacteriseError(f"{self.cell.name} at {self.corner.name}: {net.upper()} did not return to rest "
                                                      f"at slew {slew / NS:.4g} ns in {self.folder / 'delay'}")
                    for part, edge in zip(("start", "end"), EDGES[net]):
                        tables[net][f"cell_{edge}"][-1].append(value[f"{net}_{part}_50"] - EDGE_B)
                        tables[net][f"{edge}_transition"][-1].append(abs(value[f"{net}_{part}_80"] - value[f"{net}_{part}_20"]))
                charged = sum(axes[net][load_index] for net in NETS) * vdd ** 2
                pulse[-1].append(-vdd * value["pulse_charge"] - charged)
            release.append(-vdd * values[index * len(LOADS)]["release_charge"])
        first = values[0]
        capacitance = {"CLK": {"rise": abs(first["rise_input"]) / vdd, "fall": abs(first["fall_input"]) / vdd}}
        return tables, pulse, release, capacitance

    def skew(self, pins):
        """PN's end less P's end with the latches' pins and none or the bench's wire on each net, least and greatest."""
        cases = [(slew, p_wire, pn_wire) for slew in SKEW_SLEWS for p_wire in (0.0, BENCH_WIRE) for pn_wire in (0.0, BENCH_WIRE)]
        drive = self.cell.name.rsplit("_", 1)[1]
        trials = [self.delay_trial(slew, [FANOUT[drive] * pins["P"] + p_wire, FANOUT[drive] * pins["PN"] + pn_wire])
                  for slew, p_wire, pn_wire in cases]
        values = self.run_split("skew", trials, 2)
        skews = [value["pn_end_50"] - value["p_end_50"] for value in values]
        return {"least": min(skews), "greatest": max(skews),
                "cases": [{"clock_slew": slew, "P_wire_f": p_wire, "PN_wire_f": pn_wire, "skew": skew}
                          for (slew, p_wire, pn_wire), skew in zip(cases, skews)]}

    def leakage(self):
        states = [("!CLK", {"clk": 0}, {"p": 0, "pn": 1}, {}), ("CLK", {"clk": 1}, {"p": 0, "pn": 1}, {})]
        return self.operating_points(states)


def characterise(cell, corner, folder, pool, fanout, netlist=None, measured=None):
    """The generator at one corner. fanout gives the latch's P and PN capacitance at that corner, once it is measured,
    and measured, if given, receives the P to PN skew as soon as it is known."""
    work = Generator(cell, corner, folder, pool, netlist)
    started = time.monotonic()
    drive = cell.name.rsplit("_", 1)[1]
    leakage = work.leakage()
    mean = sum(leakage.values()) / len(leakage)
    pins = fanout()
    maximum = {net: limit(pins[net.upper()], drive) for net in NETS}
    axes = {net: load_axis(maximum[net]) for net in NETS}
    skew = work.skew(pins)
    if measured is not None:
        measured(skew)
    tables, pulse, release, capacitance = work.delay(axes)
    return {
        "cell": cell.name,
        "kind": cell.kind,
        "corner": corner_record(corner),
        "area_um2": cell.area(),
        "footprint": cell.footprint,
        "pins": cell.pins(),
        "axes": {"slew_s": SLEWS, "P_load_f": axes["p"], "PN_load_f": axes["pn"]},
        "pulse": {net.upper(): tables[net] for net in NETS},
        "pulse_energy_j": [[value - mean * HIGH for value in row] for row in pulse],
        "release_energy_j": [value - mean * RELEASE for value in release],
        "capacitance_f": capacitance,
        "leakage_w": leakage,
        "pn_skew_s": skew,
        "limits": {"CLK_max_transition_s": CLK_MAX_TRANSITION, "P_max_capacitance_f": maximum["p"],
                   "PN_max_capacitance_f": maximum["pn"], "latch_capacitance_f": pins, "wire_load_f": WIRE_LOAD,
                   "fanout": FANOUT[drive]},
        "budget": work.budget(started),
    }
