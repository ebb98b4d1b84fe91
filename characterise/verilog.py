import math
import re
from dataclasses import dataclass
from pathlib import Path

from .liberty import LibertyError, number, read

# the study's grid point, CLK slew in ns and load in pF
CLOCK_SLEW = 0.0966
LOAD = 0.0234


@dataclass(frozen=True)
class Timing:
    output: str
    clock: str
    data: str
    rise: float
    fall: float
    setup: float
    hold: float


def point(axis, value, name, where):
    for index, found in enumerate(axis):
        if math.isclose(found, value, rel_tol=1e-6):
            return index
    raise LibertyError(f"{where}: {name} {number(value)} is not a point of its axis ({', '.join(map(number, axis))})")


def worst(group, kind, where):
    tables = [group.table(edge) for edge in ("rise_constraint", "fall_constraint")]
    for table in tables:
        if len(table.indexes) != 2:
            raise LibertyError(f"{where}: {kind} is not a table over data and clock slew")
    return max(value for table in tables for row in table.values for value in row)


def ff_timing(cell):
    """The CLK to Q delays at the study's grid point and the greatest setup and hold of the tables."""
    name = cell.arguments[0] if cell.arguments else "?"
    ff = cell.one("ff")
    if ff.arguments != ["IQ", "IQN"]:
        raise LibertyError(f"{ff.where()} does not name IQ and IQN")
    clock = ff.attribute("clocked_on")
    data = ff.attribute("next_state")
    pins = {group.arguments[0]: group for group in cell.find("pin") if len(group.arguments) == 1}
    for pin in (clock, data):
        if pin not in pins or pins[pin].attribute("direction") != "input":
            raise LibertyError(f"{cell.where()}: ff pin {pin} is no input pin of the cell")
    outputs = [pin for pin, group in pins.items() if group.attributes.get("direction") == "output"]
    if len(outputs) != 1 or pins[outputs[0]].attribute("function") != "IQ":
        raise LibertyError(f"{cell.where()}: the ff model has one output whose function is IQ")
    if set(pins) != {outputs[0], clock, data}:
        raise LibertyError(f"{cell.where()}: pins {', '.join(sorted(pins))} are more than the ff model's")
    output = outputs[0]

    arc = pins[output].timing(clock, "rising_edge")
    delays = {}
    for kind in ("cell_rise", "cell_fall"):
        table = arc.table(kind)
        where = f"{name} {kind}"
        if len(table.indexes) != 2:
            raise LibertyError(f"{where} is not a table over slew and load")
        row = point(table.indexes[0], CLOCK_SLEW, f"{clock} slew", where)
        column = point(table.indexes[1], LOAD, "load", where)
        delays[kind] = table.values[row][column]
    setup = worst(pins[data].timing(clock, "setup_rising"), "setup", name)
    hold = worst(pins[data].timing(clock, "hold_rising"), "hold", name)
    # negative limits take a positive sum, otherwise a simulator sets the negative one to zero
    if setup + hold <= 0:
        raise LibertyError(f"{name}: setup {number(setup)} and hold {number(hold)} leave no window")
    return Timing(output, clock, data, delays["cell_rise"], delays["cell_fall"], setup, hold)


@dataclass(frozen=True)
class LatchTiming:
    output: str
    enable: str
    data: str
    enable_rise: float
    enable_fall: float
    data_rise: float
    data_fall: float
    setup: float
    hold: float
    width: float


@dataclass(frozen=True)
class PulseTiming:
    clock: str
    start: dict
    end: dict


def pins_of(cell):
    """The cell's pins by name, those inside a bus too."""
    pins = {}
    for group in cell.find("pin") + [pin for bus in cell.find("bus") for pin in bus.find("pin")]:
        if len(group.arguments) != 1:
            raise LibertyError(f"{group.where()} has no single name")
        pins[group.arguments[0]] = group
    return pins


def grid_delays(arc, name, clock, slew, load, load_name="load", kinds=("cell_rise", "cell_fall")):
    delays = {}
    for kind in kinds:
        table = arc.table(kind)
        where = f"{name} {kind}"
        if len(table.indexes) != 2:
            raise LibertyError(f"{where} is not a table over slew and load")
        row = point(table.indexes[0], slew, f"{clock} slew", where)
        column = point(table.indexes[1], load, load_name, where)
        delays[kind] = table.values[row][column]
    return delays


@dataclass(frozen=True)
class BitTiming:
    timing: Timing
    fall_alone: float
    others: tuple


def bank_arcs(pin, clock, where):
    """The CLK to Q arc of a bank bit without a when, and the arc whose when holds the other bits at 0."""
    arcs = [group for group in pin.find("timing")
            if group.attributes.get("related_pin") == clock and group.attributes.get("timing_type") == "rising_edge"]
    plain = [group for group in arcs if "when" not in group.attributes]
    conditional = [group for group in arcs if "when" in group.attributes]
    if len(plain) != 1 or len(conditional) != 1:
        raise LibertyError(f"{where}: {len(plain)} rising_edge arcs without a when and {len(conditional)} with one, "
                           "not one of each")
    return plain[0], conditional[0]


def others_low(when, pins, own, where):
    """The other outputs of a when that holds each of them at 0, in the order of the when."""
    names = tuple(term.strip()[1:] for term in when.split("&"))
    negated = all(term.strip().startswith("!") for term in when.split("&"))
    if not negated or set(names) != set(pins) - {own} or len(names) != len(pins) - 1:
        raise LibertyError(f"{where}: when {when!r} is not every other output at 0")
    return names


def bank_timing(cell):
    """The timing of each bit of an ff_bank, with its fall while the other bits hold 0 and the outputs of those bits."""
    name = cell.arguments[0] if cell.arguments else "?"
    bank = cell.one("ff_bank")
    if len(bank.arguments) != 3 or bank.arguments[:2] != ["IQ", "IQN"] or not bank.arguments[2].isdigit():
        raise LibertyError(f"{bank.where()} does not name IQ, IQN and a width")
    width = int(bank.arguments[2])
    clock = bank.attribute("clocked_on")
    data = bank.attribute("next_state")
    buses = {group.arguments[0]: group for group in cell.find("bus") if len(group.arguments) == 1}
    outputs = [bus for bus, group in buses.items() if group.attributes.get("direction") == "output"]
    if len(outputs) != 1 or buses[outputs[0]].attribute("function") != "IQ":
        raise LibertyError(f"{cell.where()}: the ff_bank model has one output bus whose function is IQ")
    if data not in buses or buses[data].attribute("direction") != "input":
        raise LibertyError(f"{cell.where()}: ff_bank data {data} is no input bus of the cell")
    pins = pins_of(cell)
    if clock not in pins or pins[clock].attribute("direction") != "input":
        raise LibertyError(f"{cell.where()}: ff_bank clock {clock} is no input pin of the cell")
    output = outputs[0]
    bits = []
    for bit in range(width):
        q, d = f"{output}[{bit}]", f"{data}[{bit}]"
        for pin in (q, d):
            if pin not in pins:
                raise LibertyError(f"{cell.where()}: the ff_bank of {width} has no pin {pin}")
        plain, alone = bank_arcs(pins[q], clock, f"{name} {q}")
        delays = grid_delays(plain, f"{name} {q}", clock, CLOCK_SLEW, LOAD)
        fall_alone = grid_delays(alone, f"{name} {q} when {alone.attributes['when']}", clock, CLOCK_SLEW, LOAD,
                                 kinds=("cell_fall",))["cell_fall"]
        others = others_low(alone.attributes["when"], [f"{output}[{index}]" for index in range(width)], q, f"{name} {q}")
        setup = worst(pins[d].timing(clock, "setup_rising"), "setup", f"{name} {d}")
        hold = worst(pins[d].timing(clock, "hold_rising"), "hold", f"{name} {d}")
        if setup + hold <= 0:
            raise LibertyError(f"{name} {d}: setup {number(setup)} and hold {number(hold)} leave no window")
        bits.append(BitTiming(Timing(q, clock, d, delays["cell_rise"], delays["cell_fall"], setup, hold), fall_alone, others))
    if len(pins) != 2 * width + 1:
        raise LibertyError(f"{cell.where()}: pins {', '.join(sorted(pins))} are more than the ff_bank model's")
    return output, data, bits


def latch_timing(cell):
    """Enable and data to Q at the study's grid point, the greatest setup and hold, and the enable's pulse width."""
    name = cell.arguments[0] if cell.arguments else "?"
    latch = cell.one("latch")
    if latch.arguments != ["IQ", "IQN"]:
        raise LibertyError(f"{latch.where()} does not name IQ and IQN")
    enable = latch.attribute("enable")
    data = latch.attribute("data_in")
    pins = pins_of(cell)
    for pin in (enable, data):
        if pin not in pins or pins[pin].attribute("direction") != "input":
            raise LibertyError(f"{cell.where()}: latch pin {pin} is no input pin of the cell")
    outputs = [pin for pin, group in pins.items() if group.attributes.get("direction") == "output"]
    if len(outputs) != 1 or pins[outputs[0]].attribute("function") != "IQ":
        raise LibertyError(f"{cell.where()}: the latch model has one output whose function is IQ")
    output = outputs[0]
    through = grid_delays(pins[output].timing(enable, "rising_edge"), f"{name} {enable}", enable, CLOCK_SLEW, LOAD)
    passed = grid_delays(pins[output].timing(data, "combinational"), f"{name} {data}", data, CLOCK_SLEW, LOAD)
    setup = worst(pins[data].timing(enable, "setup_falling"), "setup", name)
    hold = worst(pins[data].timing(enable, "hold_falling"), "hold", name)
    if setup + hold <= 0:
        raise LibertyError(f"{name}: setup {number(setup)} and hold {number(hold)} leave no window")
    width = pins[enable].timing(enable, "min_pulse_width").table("rise_constraint")
    if len(width.indexes) != 1:
        raise LibertyError(f"{name}: the {enable} pulse width is not a table over slew")
    return LatchTiming(output, enable, data, through["cell_rise"], through["cell_fall"], passed["cell_rise"],
                       passed["cell_fall"], setup, hold, max(width.values))


def pulse_timing(cell):
    """Start and end of P and PN after a rising CLK, at the study's CLK slew and the last load of each net."""
    name = cell.arguments[0] if cell.arguments else "?"
    pins = pins_of(cell)
    clocks = [pin for pin, group in pins.items() if group.attributes.get("clock") == "true"]
    if len(clocks) != 1 or set(pins) != {clocks[0], "P", "PN"}:
        raise LibertyError(f"{cell.where()}: a generator has one clock input and outputs P and PN, not {', '.join(sorted(pins))}")
    clock = clocks[0]
    start, end = {}, {}
    for pin, (first, last) in (("P", ("cell_rise", "cell_fall")), ("PN", ("cell_fall", "cell_rise"))):
        arc = pins[pin].timing(clock, "rising_edge")
        loads = arc.table(first).indexes[1] if len(arc.table(first).indexes) == 2 else []
        if not loads:
            raise LibertyError(f"{name} {pin} {first} is not a table over slew and load")
        delays = grid_delays(arc, f"{name} {pin}", clock, CLOCK_SLEW, loads[-1], "last load")
        start[pin], end[pin] = delays[first], delays[last]
        if end[pin] <= start[pin]:
            raise LibertyError(f"{name}: {pin} ends at {number(end[pin])} ns, not after its start at {number(start[pin])} ns")
    return PulseTiming(clock, start, end)


def model(name, timing, source, others=(), fall_alone=None):
    """A register. A bit of a bank also reads the other bits' outputs, and its fall with them all at 0 is fall_alone."""
    ports = "".join(f", {other}" for other in others)
    path = f"(posedge {timing.clock} => ({timing.output} : {timing.data}))"
    condition = " && ".join(f"!{other}" for other in others)
    alone = [f"        if ({condition}) {path} = ({number(timing.rise)}, {number(fall_alone)});"] if others else []
    lines = [
        f"// generated by python -m characterise from {source}, do not edit",
        "`timescale 1ns / 1ps",
        "`celldefine",
        f"module {name} ({timing.output}, {timing.clock}, {timing.data}{ports});",
        f"    output reg {timing.output};",
        f"    input {timing.clock}, {timing.data}{ports};",
        "",
        "    reg notifier;",
        f"    wire delayed_{timing.clock}, delayed_{timing.data};",
        "",
        f"    // {timing.data} is sampled through the delayed copies that $setuphold drives, because setup can be negative",
        f"    always @(posedge delayed_{timing.clock})",
        f"        {timing.output} <= delayed_{timing.data};",
        "",
        "    // a timing violation makes the output unknown",
        "    always @(notifier)",
        f"        {timing.output} <= 1'bx;",
        "",
        f"    // delays at {timing.clock} slew {number(CLOCK_SLEW)} ns and load {number(LOAD)} pF, "
        "setup and hold the greatest of the tables",
        "    specify",
        f"        {path} = ({number(timing.rise)}, {number(timing.fall)});",
        # where both paths hold, Icarus Verilog takes the shorter delay, the fall with the other bits at 0
        *alone,
        f"        $setuphold(posedge {timing.clock}, {timing.data}, {number(timing.setup)}, {number(timing.hold)}, notifier, , , "
        f"delayed_{timing.clock}, delayed_{timing.data});",
        "    endspecify",
        "endmodule",
        "`endcelldefine",
    ]
    return "\n".join(lines) + "\n"


def port(pin):
    """A bus bit as a scalar port name, Q[1] as Q_1."""
    return re.sub(r"\[(\d+)\]$", r"_\1", pin)


def bank_model(name, output, data, bits, source):
    """A bank of single-bit registers, each with the specify block of its own bit.

    Icarus Verilog takes a bit-select in a path or a timing check as the whole vector, and applies the delay of the lowest
    bit to every bit of a path on a vector, so the bank carries no paths and every bit is a module of its own.
    Each bit reads the other bits' outputs for the condition of its second path.
    """
    width = len(bits)
    clock = bits[0].timing.clock
    lines = [
        f"// generated by python -m characterise from {source}, do not edit",
        "`timescale 1ns / 1ps",
        "`celldefine",
        f"module {name} ({output}, {clock}, {data});",
        f"    output [{width - 1}:0] {output};",
        f"    input {clock};",
        f"    input [{width - 1}:0] {data};",
        "",
    ]
    for bit, found in enumerate(bits):
        others = "".join(f", .{port(other)}({other})" for other in found.others)
        lines.append(f"    {name}_bit{bit} bit{bit} (.{output}({output}[{bit}]), .{clock}({clock}), .{data}({data}[{bit}]){others});")
    lines += ["endmodule", "`endcelldefine"]
    for bit, found in enumerate(bits):
        timing = found.timing
        single = Timing(output, clock, data, timing.rise, timing.fall, timing.setup, timing.hold)
        others = [port(other) for other in found.others]
        lines += ["", *model(f"{name}_bit{bit}", single, source, others, found.fall_alone).splitlines()[2:]]
    return "\n".join(lines) + "\n"


def latch_model(name, timing, source):
    enable, data, output = timing.enable, timing.data, timing.output
    lines = [
        f"// generated by python -m characterise from {source}, do not edit",
        "`timescale 1ns / 1ps",
        "`celldefine",
        f"module {name} ({output}, {data}, {enable}, {enable}N);",
        f"    output reg {output};",
        f"    input {data}, {enable}, {enable}N;",
        "",
        "    reg notifier;",
        f"    wire delayed_{enable}, delayed_{data};",
        "",
        f"    // {enable}N is the complement of {enable} and switches with it, so the model follows {enable} alone",
        "    always @*",
        f"        if (delayed_{enable})",
        f"            {output} = delayed_{data};",
        "",
        "    // a timing violation makes the output unknown",
        "    always @(notifier)",
        f"        {output} <= 1'bx;",
        "",
        f"    // delays at slew {number(CLOCK_SLEW)} ns and load {number(LOAD)} pF, setup and hold the greatest of the tables",
        "    specify",
        f"        (posedge {enable} => ({output} : {data})) = ({number(timing.enable_rise)}, {number(timing.enable_fall)});",
        f"        ({data} => {output}) = ({number(timing.data_rise)}, {number(timing.data_fall)});",
        f"        $setuphold(negedge {enable}, {data}, {number(timing.setup)}, {number(timing.hold)}, notifier, , , "
        f"delayed_{enable}, delayed_{data});",
        f"        $width(posedge {enable}, {number(timing.width)}, 0, notifier);",
        "    endspecify",
        "endmodule",
        "`endcelldefine",
    ]
    return "\n".join(lines) + "\n"


def pulse_model(name, timing, source):
    clock = timing.clock
    lines = [
        f"// generated by python -m characterise from {source}, do not edit",
        "`timescale 1ns / 1ps",
        "`celldefine",
        f"module {name} (P, PN, {clock});",
        "    output reg P = 1'b0, PN = 1'b1;",
        f"    input {clock};",
        "",
        f"    // each edge of the pulse at its own time after {clock}, as the specify paths give it",
        f"    always @(posedge {clock}) begin",
        f"        P <= #{number(timing.start['P'])} 1'b1;",
        f"        P <= #{number(timing.end['P'])} 1'b0;",
        f"        PN <= #{number(timing.start['PN'])} 1'b0;",
        f"        PN <= #{number(timing.end['PN'])} 1'b1;",
        "    end",
        "",
        f"    // start and end at {clock} slew {number(CLOCK_SLEW)} ns and the last load of each net",
        "    specify",
        f"        (posedge {clock} => (P +: 1'b1)) = ({number(timing.start['P'])}, {number(timing.end['P'])});",
        f"        (posedge {clock} => (PN -: 1'b1)) = ({number(timing.end['PN'])}, {number(timing.start['PN'])});",
        "    endspecify",
        "endmodule",
        "`endcelldefine",
    ]
    return "\n".join(lines) + "\n"


def write(lib_path, out_folder):
    """verilog/CELL.v for every cell of the typical Liberty; a cell of none of the library's models raises."""
    lib_path, out_folder = Path(lib_path), Path(out_folder)
    library = read(lib_path)
    cells = library.find("cell")
    if not cells:
        raise LibertyError(f"{lib_path.name} holds no cell")
    models = {}
    for cell in cells:
        if len(cell.arguments) != 1:
            raise LibertyError(f"{cell.where()} has no single name")
        name = cell.arguments[0]
        if cell.find("ff"):
            models[name] = model(name, ff_timing(cell), lib_path.name)
        elif cell.find("ff_bank"):
            models[name] = bank_model(name, *bank_timing(cell), lib_path.name)
        elif cell.find("latch"):
            models[name] = latch_model(name, latch_timing(cell), lib_path.name)
        elif {"P", "PN"} <= set(pins_of(cell)):
            models[name] = pulse_model(name, pulse_timing(cell), lib_path.name)
        else:
            raise LibertyError(f"{cell.where()} has no ff, ff_bank or latch group and is no pulse generator")
    out_folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in models.items():
        path = out_folder / f"{name}.v"
        path.write_text(text)
        written.append(path)
    return written
