"""Standby include of the routed haush_ctrl: its cells in their power-down states and its clock path."""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

KIT_PREFIX = "sky130_fd_sc_hd__"
SUPPLY_PINS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
CLOCK_PORT = "clk"
POWER_DOWN_INPUTS = {"pd_req": 1, "comp": 0, "trim_load": 0, "trim_in": 0}
LEVEL_NAMES = {0: "low", 1: "high"}
LIBERTY_TOKEN = re.compile(
    r'\s*(?:(\w+)\s*\(([^)]*)\)\s*([{;])|(\w+)\s*:\s*("(?:[^"\\]|\\.)*"|[^;]*?)\s*;|(\}))', re.S)
SIMPLE_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_$]*$")

# The prelude that sets the stored state of a sequential cell ends here, well
# ahead of the standby bench's averaging window from 0.3 us.
PRELUDE_NS = (20, 40)


class StandbyError(Exception):
    pass


def spice_lines(text):
    """Lines of a SPICE netlist with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise StandbyError("netlist begins with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_netlist(text, top="haush_ctrl"):
    """Ports and instances of the top subcircuit, and every other subcircuit's pins and body."""
    ports = None
    instances = []
    subckts = {}
    current = None
    for line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise StandbyError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            if current == top:
                ports = words[2:]
            else:
                subckts[current] = (words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise StandbyError(".ends outside a subcircuit")
            current = None
        elif current == top:
            if keyword[0] != "x" or len(words) < 2:
                raise StandbyError(f"unexpected line in {top}: {line}")
            instances.append((words[0], words[-1], words[1:-1]))
        elif current is not None:
            subckts[current][1].append(line)
    if ports is None:
        raise StandbyError(f"no subcircuit {top} in the netlist")
    if current is not None:
        raise StandbyError(f"subcircuit {current} has no .ends")
    for name, master, nodes in instances:
        if master not in subckts:
            raise StandbyError(f"{name} uses {master}, whose subcircuit is missing")
        if len(nodes) != len(subckts[master][0]):
            raise StandbyError(f"{name} has {len(nodes)} nodes, and {master} {len(subckts[master][0])} pins")
    return ports, instances, subckts


def device_count(body):
    return sum(1 for line in body if line[0].lower() in "xmdrc")


def read_design(text):
    """Routed Verilog names by SPICE instance, and wire capacitance (F) by SPICE net."""
    verilog_names = {}
    wire_caps = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "instance" and len(words) == 3:
                verilog_names[words[1]] = words[2]
            elif words[0] == "net" and len(words) == 3:
                cap = float(words[2])
                if not 0 <= cap < 1e-9:
                    raise ValueError("capacitance out of range")
                wire_caps[words[1]] = cap
            else:
                raise ValueError("unknown line")
        except ValueError as error:
            raise StandbyError(f"design line {number} is garbled ({error}): {line.strip()}") from None
    if not verilog_names or not wire_caps:
        raise StandbyError("design file lists no instance or no net")
    return verilog_names, wire_caps


def liberty_group(text, position):
    """Attributes and child groups of the Liberty group whose body starts at position."""
    attributes = {}
    children = []
    while True:
        match = LIBERTY_TOKEN.match(text, position)
        if not match:
            raise StandbyError(f"Liberty text not understood near: {text[position:position + 60]!r}")
        position = match.end()
        kind, argument, opener, name, value, closer = match.groups()
        if closer:
            return attributes, children, position
        if kind and opener == "{":
            group_attributes, group_children, position = liberty_group(text, position)
            children.append((kind, argument.strip().strip('"'), group_attributes, group_children))
        elif name:
            attributes[name] = value.strip().strip('"')


def literal(expression, cell):
    """Pin and active level of a Liberty expression that is a pin or its inverse."""
    match = re.fullmatch(r"\(?\s*(!?)\s*(\w+)\s*\)?", expression or "")
    if not match:
        raise StandbyError(f"{cell}: sequential expression {expression!r} is not a single pin")
    return match.group(2), 0 if match.group(1) else 1


def read_liberty(text, masters):
    """Inputs, output functions and storage of each master, from the kit's Liberty."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    cells = {}
    for master in masters:
        match = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(master), text)
        if not match:
            raise StandbyError(f"no Liberty cell {master}")
        _attributes, children, _end = liberty_group(text, match.end())
        inputs = []
        outputs = {}
        storage = None
        for kind, argument, attributes, _grandchildren in children:
            if kind == "pin":
                direction = attributes.get("direction")
                if direction == "input":
                    inputs.append(argument)
                elif direction == "output":
                    outputs[argument] = attributes.get("function", "")
                else:
                    raise StandbyError(f"{master}: pin {argument} has direction {direction}")
            elif kind in ("ff", "latch"):
                if storage is not None:
                    raise StandbyError(f"{master} has more than one storage group")
                names = [name.strip().strip('"') for name in argument.split(",")]
                if kind == "ff":
                    clock, data = attributes.get("clocked_on"), attributes.get("next_state")
                else:
                    clock, data = attributes.get("enable"), attributes.get("data_in")
                storage = {
                    "kind": kind,
                    "state": names[0],
                    "clock": literal(clock, master),
                    "data": literal(data, master),
                    "clear": literal(attributes["clear"], master) if "clear" in attributes else None,
                    "preset": literal(attributes["preset"], master) if "preset" in attributes else None,
                }
        cells[master] = {"inputs": inputs, "outputs": outputs, "storage": storage}
    return cells


def is_buffer(cell):
    """A one-input cell whose output copies or inverts it, such as a clock buffer."""
    if len(cell["inputs"]) != 1 or len(cell["outputs"]) != 1 or cell["storage"]:
        return False
    pin = cell["inputs"][0]
    function = next(iter(cell["outputs"].values())).replace(" ", "")
    return function in (pin, f"({pin})", f"!{pin}", f"(!{pin})")


def pin_nodes(instance, subckts):
    name, master, nodes = instance
    return dict(zip(subckts[master][0], nodes))


def clock_path(instances, subckts, cells, root=CLOCK_PORT):
    """Instances from the clock port through buffers up to the first other cells, and the nets between."""
    loads = {}
    for instance in instances:
        master = instance[1]
        if master not in cells:
            continue
        nodes = pin_nodes(instance, subckts)
        for pin in cells[master]["inputs"]:
            loads.setdefault(nodes[pin], []).append(instance)
    if root not in loads:
        raise StandbyError(f"nothing is clocked from {root}")
    nets = [root]
    path = {}
    ends = set()
    for net in nets:
        for instance in loads.get(net, []):
            name, master, _nodes = instance
            if name in path:
                continue
            path[name] = instance
            if is_buffer(cells[master]):
                output = next(iter(cells[master]["outputs"]))
                nets.append(pin_nodes(instance, subckts)[output])
            else:
                ends.add(name)
    return list(path.values()), nets, ends


def verilog_reference(name):
    return name if SIMPLE_NAME.match(name) else f"\\{name} "


def state_bench(instances, cells, verilog_names):
    """Icarus bench that holds power-down and prints every cell pin at each clock level."""
    lines = [
        "`timescale 1ns / 1ps",
        "module standby_states;",
        "  reg clk = 1'b0;",
        f"  reg pd_req = 1'b{POWER_DOWN_INPUTS['pd_req']};",
        f"  reg comp = 1'b{POWER_DOWN_INPUTS['comp']};",
        f"  reg trim_load = 1'b{POWER_DOWN_INPUTS['trim_load']};",
        f"  reg [4:0] trim_in = 5'd{POWER_DOWN_INPUTS['trim_in']};",
        "  haush_ctrl dut (.clk(clk), .pd_req(pd_req), .comp(comp), .trim_load(trim_load), .trim_in(trim_in),",
        "    .pd_ana(), .cal(), .preset(), .trim(), .ready());",
        "  task sample(input integer level);",
        "    begin",
    ]
    for name, master, _nodes in instances:
        if master not in cells:
            continue
        if name not in verilog_names:
            raise StandbyError(f"no routed Verilog name for {name}")
        reference = "dut." + verilog_reference(verilog_names[name])
        for pin in cells[master]["inputs"] + list(cells[master]["outputs"]):
            lines.append(f'      $display("state %0d {name} {pin} %b", level, {reference}.{pin});')
    lines += [
        "    end",
        "  endtask",
        "  always #100 clk = !clk;",
        "  initial begin",
        "    #1050 sample(0);",
        "    #100 sample(1);",
        "    #100 sample(0);",
        "    $finish;",
        "  end",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def read_states(text):
    """Pin values by clock level and instance; the last sample of a level stands."""
    states = {0: {}, 1: {}}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "state":
            continue
        if len(words) != 5 or words[1] not in ("0", "1"):
            raise StandbyError(f"garbled state line: {line}")
        level, name, pin, value = int(words[1]), words[2], words[3], words[4]
        if value not in ("0", "1"):
            raise StandbyError(f"{name} pin {pin} is {value} in power-down with clk {LEVEL_NAMES[level]}")
        states[level].setdefault(name, {})[pin] = int(value)
    if not states[0] or states[0].keys() != states[1].keys():
        raise StandbyError("the logic simulation printed no state or not the same cells at both clock levels")
    return states


def run_icarus(bench, routed_verilog, kit_verilog, work):
    """Gate-level power-down of the routed Verilog with the kit's functional models."""
    bench_file = Path(work) / "standby_states.v"
    bench_file.write_text(bench)
    program = Path(work) / "standby_states.vvp"
    compile_command = [
        "iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(program),
        str(Path(kit_verilog) / "primitives.v"), str(Path(kit_verilog) / "sky130_fd_sc_hd.v"),
        str(routed_verilog), str(bench_file),
    ]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode:
        raise StandbyError("Icarus could not compile the routed Verilog:\n" + result.stderr[-2000:])
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    if result.returncode:
        raise StandbyError("the power-down logic simulation failed:\n" + result.stderr[-2000:])
    return result.stdout


def stored_level(cell, values):
    storage = cell["storage"]
    for pin, function in cell["outputs"].items():
        function = function.replace(" ", "").strip("()")
        if function == storage["state"]:
            return values[pin]
        if function == "!" + storage["state"]:
            return 1 - values[pin]
    raise StandbyError(f"no output shows the stored state {storage['state']}")


def input_waves(cell, values):
    """Each input's level, or its PWL steps where a sequential cell must first store its state."""
    storage = cell["storage"]
    if storage is None:
        return {pin: values[pin] for pin in cell["inputs"]}
    stored = stored_level(cell, values)
    clock_pin, clock_active = storage["clock"]
    data_pin, data_active = storage["data"]
    inactive = {}
    for item in (storage["clear"], storage["preset"]):
        if item:
            inactive[item[0]] = 1 - item[1]

    # a flip-flop takes the state on a clock edge, a latch while it is open
    if storage["kind"] == "ff":
        clock_steps = (1 - clock_active, clock_active)
    else:
        clock_steps = (clock_active, 1 - clock_active)
    store, settle = PRELUDE_NS
    waves = {}
    for pin in cell["inputs"]:
        if pin == clock_pin:
            first, second = clock_steps
        elif pin == data_pin:
            first = second = stored if data_active else 1 - stored
        else:
            first = second = inactive.get(pin, values[pin])
        waves[pin] = [(0, first), (store, second), (settle, values[pin])]
    return waves


def pwl(steps):
    """PWL source text from (ns, level) steps, with the bench's 0.3 ns edges."""
    previous = steps[0][1]
    points = [f"0 {{{previous}*vdd}}"]
    for time_ns, level in steps[1:]:
        if level != previous:
            points.append(f"{time_ns}n {{{previous}*vdd}} {time_ns + 0.3:.1f}n {{{level}*vdd}}")
            previous = level
    return "pwl(" + " ".join(points) + ")"


def short_name(master):
    if not master.startswith(KIT_PREFIX):
        raise StandbyError(f"{master} is not a cell of the kit's sky130_fd_sc_hd library")
    return master[len(KIT_PREFIX):]


def group_states(instances, subckts, cells, states, clocked):
    """Instance counts by type and by power-down state, outside the clock path."""
    counts = {}
    groups = {}
    for instance in instances:
        name, master, _nodes = instance
        if not device_count(subckts[master][1]):
            continue
        if master not in cells:
            raise StandbyError(f"{name} ({master}) has transistors and no Liberty cell")
        counts[master] = counts.get(master, 0) + 1
        if name in clocked:
            continue
        if name not in states[0]:
            raise StandbyError(f"the logic simulation has no state of {name}")
        low, high = states[0][name], states[1][name]
        if low != high:
            raise StandbyError(f"{name} changes with clk in power-down, outside the clock path")
        key = tuple(sorted(low.items()))
        groups.setdefault(master, {})
        groups[master][key] = groups[master].get(key, 0) + 1
    return counts, groups


def cell_line(name, master, pins, nodes_by_pin, supply):
    nodes = []
    for pin in pins:
        if pin in SUPPLY_PINS:
            nodes.append(supply if SUPPLY_PINS[pin] else "0")
        else:
            nodes.append(nodes_by_pin[pin])
    return f"{name} {' '.join(nodes)} {master}"


def write_include(ports, instances, subckts, cells, states, wire_caps):
    if CLOCK_PORT not in ports:
        raise StandbyError(f"haush_ctrl has no port {CLOCK_PORT}")
    path, nets, ends = clock_path(instances, subckts, cells)
    clocked = {name for name, _master, _nodes in path}
    counts, groups = group_states(instances, subckts, cells, states, clocked)
    used = sorted(set(counts))
    lines = ["* Standby view of the routed haush_ctrl, written by flow/standby.py", ""]

    lines.append("* kit cells")
    for master in used:
        pins, body = subckts[master]
        lines += [f".subckt {master} {' '.join(pins)}"] + body + [".ends", ""]

    # cells in their power-down states, each on its own supply
    lines.append("* power-down states, one cell each")
    sources = []
    for master in used:
        for index, (key, _count) in enumerate(sorted(groups.get(master, {}).items())):
            label = f"{short_name(master)}_{index}"
            supply = f"standby_{label}"
            values = dict(key)
            nodes = {}
            for pin, wave in input_waves(cells[master], values).items():
                if isinstance(wave, int):
                    nodes[pin] = supply if wave else "0"
                else:
                    nodes[pin] = f"standby_{label}_{pin.lower()}"
                    lines.append(f"vstandby_{label}_{pin.lower()} {nodes[pin]} 0 {pwl(wave)}")
            for pin in cells[master]["outputs"]:
                nodes[pin] = f"standby_{label}_{pin.lower()}"
            lines.append(f"vstandby_{label} {supply} 0 {{vdd}}")
            lines.append(cell_line(f"xstandby_{label}", master, subckts[master][0], nodes, supply))
            sources.append(f"vstandby_{label}")
    lines.append("")

    # clock path with its routed wire loads
    # Inputs of the clock gates that do not come from the clock are tied to
    # their power-down levels, and each clock gate's output keeps its wire.
    lines.append(f".subckt haush_ctrl_clock_path {CLOCK_PORT} vdd")
    loaded = list(nets)
    for name, master, nodes in path:
        by_pin = pin_nodes((name, master, nodes), subckts)
        if name in ends:
            level_low, level_high = states[0].get(name), states[1].get(name)
            if level_low is None:
                raise StandbyError(f"the logic simulation has no state of {name}")
            for pin in cells[master]["outputs"]:
                if level_low[pin] != level_high[pin]:
                    raise StandbyError(f"the clock passes {name} in power-down")
                if by_pin[pin] not in loaded:
                    loaded.append(by_pin[pin])
            for pin in cells[master]["inputs"]:
                if by_pin[pin] not in nets:
                    if level_low[pin] != level_high[pin]:
                        raise StandbyError(f"{name} pin {pin} follows the clock outside the clock path")
                    by_pin[pin] = "vdd" if level_low[pin] else "0"
        lines.append(cell_line(name, master, subckts[master][0], by_pin, "vdd"))
    for net in loaded:
        if net.startswith("open_"):
            continue
        if net not in wire_caps:
            raise StandbyError(f"no wire capacitance for net {net}")
        lines.append(f"cwire_{net} {net} 0 {wire_caps[net]:.4e}")
    lines += [".ends haush_ctrl_clock_path", ""]
    lines.append("vstandby_clock standby_clock 0 {vdd}")
    lines.append(f"xstandby_clock {CLOCK_PORT} standby_clock haush_ctrl_clock_path")
    lines.append("")

    # counts and state weights for the standby deck
    clock_counts = {}
    for _name, master, _nodes in path:
        clock_counts[master] = clock_counts.get(master, 0) + 1
    lines.append(".control")
    lines.append("set standby_types = ( " + " ".join(short_name(master) for master in used) + " )")
    for master in used:
        label = short_name(master)
        weights = [count for _key, count in sorted(groups.get(master, {}).items())]
        if sum(weights) + clock_counts.get(master, 0) != counts[master]:
            raise StandbyError(f"{master}: states and clock path do not add up to its count")
        lines.append(f"let standby_count_{label} = {counts[master]}")
        lines.append(f"let standby_clock_{label} = {clock_counts.get(master, 0)}")
        lines.append(f"let standby_states_{label} = {len(weights)}")
        for index, weight in enumerate(weights):
            lines.append(f"let standby_weight_{label}_{index} = {weight}")
    for start in range(0, len(sources), 8):
        lines.append("save " + " ".join(f"i({source})" for source in sources[start:start + 8]))
    lines.append("save i(vstandby_clock)")
    lines.append(".endc")
    return "\n".join(lines) + "\n", path, groups


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, help="haush_ctrl.spice from flow/netlist.tcl")
    parser.add_argument("--design", required=True, help="names and wire loads from flow/standby.tcl")
    parser.add_argument("--verilog", required=True, help="routed Verilog of the flow")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--kit-verilog", required=True, help="folder of the kit's Verilog models")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    try:
        ports, instances, subckts = read_netlist(Path(arguments.netlist).read_text())
        verilog_names, wire_caps = read_design(Path(arguments.design).read_text())
        masters = sorted({master for _name, master, _nodes in instances if device_count(subckts[master][1])})
        cells = read_liberty(Path(arguments.liberty).read_text(), masters)
        active = [instance for instance in instances if instance[1] in cells]
        with tempfile.TemporaryDirectory() as work:
            bench = state_bench(active, cells, verilog_names)
            states = read_states(run_icarus(bench, arguments.verilog, arguments.kit_verilog, work))
        text, path, groups = write_include(ports, instances, subckts, cells, states, wire_caps)
    except (OSError, StandbyError) as error:
        print(f"standby: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(f"standby: {sum(len(group) for group in groups.values())} power-down states of {len(groups)} types, "
          f"{len(path)} cells on the clock path")
    return 0


if __name__ == "__main__":
    sys.exit(main())
