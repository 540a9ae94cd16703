#!/usr/bin/env python3
"""Load on each output of nf_ctrl, from the gates it reaches in the schematics."""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gen_ctrl_spice import PINS  # noqa: E402

TOP = "nectunefilter"
CONTROL = "nf_ctrl"
SCHEMATICS = ["netlist/nectunefilter.sp", "netlist/nf_filter.sp", "netlist/nf_biquad*.sp", "cells/*.sp"]

# Gate charge per volt of swing, with source, drain and bulk on the rail the device switches
# against: fF/um2 of channel area and fF/um of width (overlap and fringe). From --measure, which
# runs the kit's lv models with 10 um devices at 0.13 and 1 um at tt (1.2 V, 27 C), ss (1.08 V,
# -40 C) and ff (1.32 V, 85 C) and keeps the corner with the most gate at 0.13 um, ff for both.
# Rerun it after a model update.
GATE = {
    "nmos": {"area": 11.395, "width": 0.346},
    "pmos": {"area": 10.253, "width": 0.213},
}
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# Wiring. The top cell's floorplan is not drawn yet, so every line is taken to run 300 um from
# nf_ctrl to the core and then one cell pitch past each cell it feeds: the longer side of the
# drawn nf_gm (95.65 um) and of the drawn nf_cap (281.08 um), as in the design notes' table of
# drawn cells. The capacitance per um is the stock flow's signal wire in the platform's setRC.tcl.
FEED_UM = 300.0
PITCH_UM = {"nf_cap": 281.08}
DEFAULT_PITCH_UM = 95.65

# Each output's buffer is the smallest whose maximum load in the slow Liberty covers the line with
# a tenth to spare, or else the largest that covers it.
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
FAMILIES = {"sg13g2_buf": "X"}
HEADROOM = 1.1

HIGH = {"vdd", "vddt"}
LOW = {"vss", "0"}


class LoadError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LoadError(f"continuation without a line: {raw}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits(root):
    cells = {}
    paths = sorted({path for pattern in SCHEMATICS for path in root.glob(pattern)})
    for path in paths:
        if path.name == f"{CONTROL}.sp":
            continue
        current = None
        for line in logical_lines(path.read_text()):
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                current = {"pins": [pin.lower() for pin in fields[2:]], "elements": [], "file": path}
                cells[fields[1].lower()] = current
            elif keyword == ".ends":
                current = None
            elif current is not None and not keyword.startswith("."):
                current["elements"].append(fields)
    if TOP not in cells:
        raise LoadError(f"no subcircuit {TOP} in the schematics")
    return cells


def parse_value(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    scales = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if not match or match.group(2) not in scales:
        raise LoadError(f"cannot read the value {text}")
    return float(match.group(1)) * scales[match.group(2)]


def split_instance(fields):
    """Nodes, subcircuit or model name and parameters of an x line."""
    positional = [field for field in fields[1:] if "=" not in field]
    parameters = {}
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            parameters[key.lower()] = value
    return [node.lower() for node in positional[:-1]], positional[-1].lower(), parameters


def empty():
    return {"gate_ff": 0.0, "cap_ff": 0.0, "pitch_um": 0.0, "cells": set()}


def add(total, part):
    for key in ("gate_ff", "cap_ff", "pitch_um"):
        total[key] += part[key]
    total["cells"] |= part["cells"]


def gate_ff(kind, parameters):
    width = parse_value(parameters["w"]) * 1e6
    length = parse_value(parameters["l"]) * 1e6
    return GATE[kind]["area"] * width * length + GATE[kind]["width"] * width


def conducting(kind, gate):
    return (kind == "nmos" and gate in HIGH) or (kind == "pmos" and gate in LOW)


def net_load(cells, name, nets, path, memo):
    """Load on the nets (one node and what always-on pass devices join to it) of one subcircuit."""
    cell = cells[name]
    nets = set(nets)

    # Nodes behind always-on pass devices, such as nf_cap's pull-down gate delay
    grown = True
    while grown:
        grown = False
        for fields in cell["elements"]:
            if fields[0][0].lower() != "x":
                continue
            nodes, model, _ = split_instance(fields)
            if model in MODELS and conducting(MODELS[model], nodes[1]):
                for one, other in ((nodes[0], nodes[2]), (nodes[2], nodes[0])):
                    if one in nets and other not in nets and other not in HIGH | LOW:
                        nets.add(other)
                        grown = True

    total = empty()
    direct = False
    for fields in cell["elements"]:
        element = fields[0].lower()
        if element[0] == "c":
            nodes = [node.lower() for node in fields[1:3]]
            if nets & set(nodes):
                total["cap_ff"] += parse_value(fields[3]) * 1e15
            continue
        if element[0] != "x":
            if nets & {node.lower() for node in fields[1:3]}:
                raise LoadError(f"{cell['file']}: {fields[0]} on a control line is not a device this script reads")
            continue
        nodes, model, parameters = split_instance(fields)
        touched = [index for index, node in enumerate(nodes) if node in nets]
        if not touched:
            continue
        if model in MODELS:
            kind = MODELS[model]
            if touched == [1]:
                total["gate_ff"] += gate_ff(kind, parameters)
                direct = True
            elif 1 not in touched and conducting(kind, nodes[1]):
                # channel of a pass device, its gate charge seen from the line
                total["gate_ff"] += gate_ff(kind, parameters)
                direct = True
            else:
                raise LoadError(f"{cell['file']}: {fields[0]} has a control line on pins {touched}")
        elif model in cells:
            child = cells[model]
            if len(child["pins"]) != len(nodes):
                raise LoadError(f"{cell['file']}: {fields[0]} has {len(nodes)} nodes, {model} {len(child['pins'])} pins")
            pins = tuple(sorted(child["pins"][index] for index in touched))
            key = (model, pins)
            if key not in memo:
                memo[key] = net_load(cells, model, pins, f"{path}.{fields[0]}", memo)
            part = memo[key]
            add(total, {**part, "cells": {f"{path}.{fields[0]}.{leaf}" for leaf in part["cells"]}})
        else:
            raise LoadError(f"{cell['file']}: {fields[0]} on a control line is a {model}, which this script cannot read")

    if direct:
        total["pitch_um"] += PITCH_UM.get(name, DEFAULT_PITCH_UM)
        total["cells"].add(name)
    return total


def read_loads(path):
    result = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        match = re.fullmatch(r"(\w+) ([0-9.]+) ([0-9.]+) ([0-9.]+)", line)
        if not match:
            raise LoadError(f"{path}:{number}: cannot read '{line}'")
        result[match.group(1)] = float(match.group(2))
    return result


def family_limits(liberty):
    """Maximum output load in pF of every drive strength of the buffer and inverter families."""
    text = Path(liberty).read_text()
    limits = {}
    for family, pin in FAMILIES.items():
        sizes = {}
        for match in re.finditer(rf"\n  cell \(\"?({family}_(\d+))\"?\) {{(.*?)\n  }}", text, re.S):
            name, strength, body = match.groups()
            found = re.findall(rf"pin \(\"?{pin}\"?\) {{.*?max_capacitance : ([0-9.]+)", body, re.S)
            if len(found) != 1:
                raise LoadError(f"{liberty} gives no maximum load for {name}.{pin}")
            sizes[name] = (int(strength), float(found[0]))
        if not sizes:
            raise LoadError(f"{liberty} holds no {family} cells")
        limits[family] = sorted(sizes.items(), key=lambda item: item[1][0])
    return limits


def choose(family, load, limits):
    cells = limits[family]
    for name, (_, limit) in cells:
        if limit >= HEADROOM * load:
            return name
    name, (_, limit) = cells[-1]
    if limit >= load:
        return name
    raise LoadError(f"{load:.3f} pF is above {limit} pF, the maximum load of {name}")


def size(mapped, sized, loads, liberty):
    """Put a buffer of its own, sized to its line, between each output and the logic."""
    design = json.loads(Path(mapped).read_text())
    module = design["modules"][CONTROL]
    limits = family_limits(liberty)

    outputs = {}
    for port, info in module["ports"].items():
        if info["direction"] == "output":
            bits = info["bits"]
            for index in range(len(bits)):
                outputs[(port, index)] = port if len(bits) == 1 else f"{port}{index + info.get('offset', 0)}"
    if sorted(outputs.values()) != sorted(loads):
        raise LoadError(f"the netlist's outputs {sorted(outputs.values())} differ from the loads {sorted(loads)}")

    used = [bit for cell in module["cells"].values() for bits in cell["connections"].values() for bit in bits]
    used += [bit for info in module["ports"].values() for bit in info["bits"]]
    next_bit = max(bit for bit in used if isinstance(bit, int)) + 1

    chosen = {}
    for (port, index), name in outputs.items():
        logic_bit = module["ports"][port]["bits"][index]
        if isinstance(logic_bit, str):
            raise LoadError(f"{name} is tied to the constant {logic_bit}")
        line_bit = next_bit
        next_bit += 1
        module["ports"][port]["bits"][index] = line_bit
        if port in module["netnames"]:
            module["netnames"][port]["bits"][index] = line_bit
        cell = choose("sg13g2_buf", loads[name], limits)
        module["cells"][f"line_{name}"] = {
            "hide_name": 0, "type": cell, "parameters": {}, "attributes": {},
            "port_directions": {"A": "input", "X": "output"},
            "connections": {"A": [logic_bit], "X": [line_bit]},
        }
        chosen[name] = cell
    Path(sized).write_text(json.dumps(design, indent=1))
    return chosen


def wire_ff_per_um(flow_home):
    if not flow_home:
        raise LoadError("FLOW_HOME is not set, so the platform's wire capacitance cannot be read")
    path = Path(flow_home) / "platforms/ihp-sg13g2/setRC.tcl"
    try:
        text = path.read_text()
    except OSError as error:
        raise LoadError(f"cannot read {path}: {error.strerror}") from None
    found = re.findall(r"^set_wire_rc -signal .*-capacitance (\S+)", text, re.M)
    if len(found) != 1:
        raise LoadError(f"{path} gives {len(found)} signal wire capacitances, not one")
    # pF/um in the platform's units
    return float(found[0]) * 1e3


def output_pins(rtl):
    """Each output bit of the RTL, with its name in SPICE (c3) and in the SDC (c[3])."""
    names = {}
    for match in re.finditer(r"\boutput\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", Path(rtl).read_text()):
        high, low, name = match.groups()
        if high is None:
            names[name] = name
        else:
            for bit in range(int(high), int(low) - 1, -1):
                names[f"{name}{bit}"] = f"{name}[{bit}]"
    return names


def loads(root, flow_home):
    root = Path(root)
    cells = read_subcircuits(root)
    outputs = output_pins(root / "rtl/nf_ctrl.sv")
    if not outputs or not set(outputs) <= set(PINS):
        raise LoadError(f"the outputs of rtl/nf_ctrl.sv ({outputs}) are not all nf_ctrl pins {PINS}")

    top = cells[TOP]
    controls = [fields for fields in top["elements"] if fields[0][0].lower() == "x"
                and split_instance(fields)[1] == CONTROL]
    if len(controls) != 1:
        raise LoadError(f"{TOP} holds {len(controls)} instances of {CONTROL}, not one")
    nodes, _, _ = split_instance(controls[0])
    if len(nodes) != len(PINS):
        raise LoadError(f"{controls[0][0]} has {len(nodes)} nodes, {CONTROL} {len(PINS)} pins")
    connected = dict(zip(PINS, nodes))

    per_um = wire_ff_per_um(flow_home)
    memo = {}
    result = {}
    for pin, port in outputs.items():
        net = connected[pin]
        if sum(node == net for node in nodes) != 1:
            raise LoadError(f"{pin} shares its net {net} with another pin of {CONTROL}")
        others = {**top, "elements": [fields for fields in top["elements"] if fields is not controls[0]]}
        load = net_load({**cells, TOP: others}, TOP, [net], TOP, memo)
        if not load["cells"]:
            raise LoadError(f"{pin} ({net}) reaches no gate")
        wire = per_um * (FEED_UM + load["pitch_um"])
        result[pin] = {
            "gate_ff": load["gate_ff"] + load["cap_ff"],
            "wire_ff": wire,
            "port": port,
            "cells": len(load["cells"]),
            "total_pf": (load["gate_ff"] + load["cap_ff"] + wire) / 1e3,
        }
    return result


# Gate charge over one swing of the driver, lv devices at two lengths
MEASURE_DECK = """lv gate charge
.lib {models} mos_{process}
.temp {temp}
vdd vdd 0 {vdd}
vgn gn 0 pwl(0 0 1u {vdd})
vgp gp 0 pwl(0 {vdd} 1u 0)
vsn gn2 gn 0
vsp gp2 gp 0
xn1 0 gn 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
xn2 0 gn2 0 0 sg13_lv_nmos w=10u l=1u ng=1
xp1 vdd gp vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1
xp2 vdd gp2 vdd vdd sg13_lv_pmos w=10u l=1u ng=1
.control
tran 1n 1u
let qn_short = integ(i(vsn) - i(vgn))
let qn_long = integ(-i(vsn))
let qp_short = integ(i(vgp) - i(vsp))
let qp_long = integ(i(vsp))
let last = length(qn_short) - 1
let a = qn_short[last]
let b = qn_long[last]
let c = qp_short[last]
let d = qp_long[last]
echo "charge $&a $&b $&c $&d"
.endc
.end
"""

CORNERS = (("tt", 1.2, 27), ("ss", 1.08, -40), ("ff", 1.32, 85))


def measure():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LoadError("PDK_ROOT is not set")
    models = Path(root) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    osdi = Path(root) / "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"
    measured = {}
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text(f"set ng_nomodcheck\nosdi {osdi}\n")
        for process, vdd, temp in CORNERS:
            deck = Path(folder, f"gate_{process}.sp")
            deck.write_text(MEASURE_DECK.format(models=models, process=process, temp=temp, vdd=vdd))
            run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
            found = re.findall(r"^charge (\S+) (\S+) (\S+) (\S+)$", run.stdout, re.M)
            if run.returncode != 0 or len(found) != 1:
                raise LoadError(f"ngspice failed at {process}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
            charges = [float(value) for value in found[0]]
            for kind, short, long in (("nmos", *charges[0:2]), ("pmos", *charges[2:4])):
                # fF of gate per volt of swing, at 0.13 and 1 um length
                short_ff, long_ff = short / vdd * 1e15, long / vdd * 1e15
                area = (long_ff - short_ff) / (10 * (1 - 0.13))
                width = short_ff / 10 - area * 0.13
                print(f"{process} {kind}: {area:.3f} fF/um2, {width:.3f} fF/um, "
                      f"{short_ff / 10:.3f} fF/um at 0.13 um")
                measured[(process, kind)] = {"area": area, "width": width, "switch": short_ff / 10}

    # The corner with the most gate at the switches' length
    worst = {}
    for kind in ("nmos", "pmos"):
        process = max((corner[0] for corner in CORNERS), key=lambda name: measured[(name, kind)]["switch"])
        worst[kind] = {**measured[(process, kind)], "process": process}
    return worst


def table(result):
    lines = [f"{'output':<8} {'cells':>5} {'gates fF':>9} {'wire fF':>8} {'load pF':>8}"]
    for pin, load in result.items():
        lines.append(f"{pin:<8} {load['cells']:>5} {load['gate_ff']:>9.1f} {load['wire_ff']:>8.1f} "
                     f"{load['total_pf']:>8.3f}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--root", default=".", help="the project's root")
    parser.add_argument("--loads", help="write 'output pF' lines for the synthesis here")
    parser.add_argument("--sdc", help="write set_load commands for the flow here")
    parser.add_argument("--size", nargs=2, metavar=("MAPPED", "SIZED"),
                        help="give each output of a Yosys JSON netlist a buffer sized to its line in the --loads file")
    parser.add_argument("--measure", action="store_true",
                        help="measure the gate capacitance with ngspice instead, and print it")
    args = parser.parse_args()

    try:
        if args.measure:
            for kind, values in measure().items():
                print(f"{kind} at {values['process']}: {values['area']:.3f} fF/um2, {values['width']:.3f} fF/um")
            return
        if args.size:
            if not args.loads:
                raise LoadError("--size needs the --loads file")
            root = os.environ.get("PDK_ROOT")
            if not root:
                raise LoadError("PDK_ROOT is not set")
            for pin, cell in size(*args.size, read_loads(args.loads), Path(root) / LIBERTY).items():
                print(f"{pin} {cell}")
            return
        result = loads(args.root, os.environ.get("FLOW_HOME"))
    except LoadError as error:
        sys.exit(f"ctrl_loads: {error}")

    if args.loads:
        # output, load in pF, then its gates and its wire in fF
        Path(args.loads).write_text("".join(f"{pin} {load['total_pf']:.4f} {load['gate_ff']:.1f} {load['wire_ff']:.1f}\n"
                                            for pin, load in result.items()))
    if args.sdc:
        text = [f"set_load -pin_load {load['total_pf']:.4f} [get_ports {{{load['port']}}}]\n"
                for load in result.values()]
        Path(args.sdc).write_text("# Written by scripts/ctrl_loads.py from the schematics\n" + "".join(text))
    if not args.loads and not args.sdc:
        print("\n".join(table(result)))


if __name__ == "__main__":
    main()
