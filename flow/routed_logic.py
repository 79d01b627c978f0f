#!/usr/bin/python3
"""Write the routed tdc_control and its wiring as SPICE, from the flow's final netlist and SPEF."""

import hashlib
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "tdc_control" / "base"
RTL = ROOT / "rtl" / "tdc_control.sv"
NETLIST = ROOT / "benches" / "logic_routed.spice"
WIRING = ROOT / "benches" / "logic_wiring.sp"
GENERATOR = "flow/routed_logic.py"
SUBCKT = "tdc_control_routed"
POWER = ("VDD", "VSS")

IDENTIFIER = r"\\\S+|[A-Za-z_][\w$]*"
PORT = re.compile(r"^\s*(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s+)?(.+?);", re.MULTILINE)
INSTANCE = re.compile(rf"^\s*(\w+)\s+({IDENTIFIER})\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
CONNECTION = re.compile(rf"\.(\w+)\s*\(\s*((?:{IDENTIFIER})(?:\s*\[\d+\])?)?\s*\)")
STATEMENT = re.compile(r"^\s*(module|endmodule|input|output|inout|wire|assign)\b")
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign"}
UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}


class RoutedError(RuntimeError):
    """A routed netlist or SPEF that can't be read."""


def net_key(name):
    """The net as one plain string, `\\a.b[3] ` and `a.b[3]` alike."""
    return re.sub(r"\s+", "", name).lstrip("\\")


def spice_name(key):
    """A bus bit a[3] becomes a.3, as Yosys writes it in the gate netlist."""
    name = re.sub(r"\[(\d+)\]", r".\1", key)
    if not re.fullmatch(r"[\w.$]+", name):
        raise RoutedError(f"net {key} has no SPICE name")
    return name


def rtl_digest(path=RTL):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# cell pins

def cell_pins(path):
    pins = {}
    text = Path(path).read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        raise RoutedError(f"{path} holds no subcircuits")
    return pins


# netlist

def read_netlist(path):
    """Ports in SPICE order and instances as (cell, name, {pin: net key}) from a flat Verilog netlist."""
    path = Path(path)
    if not path.is_file():
        raise RoutedError(f"{path} is missing; run make flow first")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(), flags=re.DOTALL)
    header = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\);", text, re.DOTALL)
    if not header or not re.search(r"\bendmodule\b", text):
        raise RoutedError(f"{path}: no whole module")
    order = [net_key(name) for name in header.group(2).split(",")]

    widths = {}
    for _, msb, lsb, names in PORT.findall(text):
        for name in names.split(","):
            widths[net_key(name)] = (int(msb), int(lsb)) if msb else None
    ports = []
    for name in order:
        if name not in widths:
            raise RoutedError(f"{path}: port {name} has no direction")
        if widths[name] is None:
            ports.append(name)
        else:
            msb, lsb = widths[name]
            step = -1 if msb >= lsb else 1
            ports += [f"{name}[{bit}]" for bit in range(msb, lsb + step, step)]

    instances = []
    body = text[header.end():]
    for statement in re.split(r";", body):
        statement = statement.strip()
        if not statement or STATEMENT.match(statement) or statement.startswith("endmodule"):
            if statement.startswith("assign"):
                raise RoutedError(f"{path}: assign statements are not supported: {statement}")
            continue
        found = INSTANCE.match(statement + ";")
        if not found or found.group(1) in KEYWORDS:
            raise RoutedError(f"{path}: can't read the statement {statement[:80]!r}")
        cell, name, pins = found.groups()
        connected = {}
        for pin, net in CONNECTION.findall(pins):
            if net:
                connected[pin] = net_key(net)
        if CONNECTION.sub("", pins).replace(",", "").strip():
            raise RoutedError(f"{path}: {name} has a connection that is not a net: {pins.strip()[:80]!r}")
        instances.append((cell, net_key(name), connected))
    if not instances:
        raise RoutedError(f"{path}: no instances")
    return header.group(1), ports, instances


# SPEF

def read_spef(path):
    """Total capacitance in F of every net in a SPEF, keyed by net."""
    path = Path(path)
    if not path.is_file():
        raise RoutedError(f"{path} is missing; the flow writes it in its final report")
    lines = path.read_text().splitlines()

    unit = None
    names = {}
    totals = {}
    sums = {}
    net = None
    section = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        if words[0] == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in UNITS:
                raise RoutedError(f"{path}:{number}: can't read the unit {line!r}")
            unit = float(words[1]) * UNITS[words[2].upper()]
        elif words[0] == "*NAME_MAP":
            section = "names"
        elif words[0] in ("*PORTS", "*POWER_NETS", "*GROUND_NETS"):
            section = None
        elif words[0] == "*D_NET":
            if unit is None:
                raise RoutedError(f"{path}:{number}: a net before *C_UNIT")
            if len(words) != 3:
                raise RoutedError(f"{path}:{number}: can't read {line!r}")
            net = net_key(names.get(words[1], words[1]).replace("\\", ""))
            if net in totals:
                raise RoutedError(f"{path}:{number}: net {net} twice")
            try:
                totals[net] = float(words[2]) * unit
            except ValueError:
                raise RoutedError(f"{path}:{number}: can't read {line!r}") from None
            sums[net] = 0.0
            section = None
        elif words[0] == "*CAP":
            section = "caps"
        elif words[0] in ("*CONN", "*RES", "*INDUCTANCE"):
            section = None
        elif words[0] == "*END":
            net = None
            section = None
        elif section == "names":
            if len(words) != 2 or not words[0].startswith("*"):
                raise RoutedError(f"{path}:{number}: can't read the name map entry {line!r}")
            names[words[0]] = words[1]
        elif section == "caps" and net is not None:
            if len(words) not in (3, 4):
                raise RoutedError(f"{path}:{number}: can't read the capacitor {line!r}")
            try:
                sums[net] += float(words[-1]) * unit
            except ValueError:
                raise RoutedError(f"{path}:{number}: can't read the capacitor {line!r}") from None
    if net is not None:
        raise RoutedError(f"{path}: the last net has no *END")
    if not totals:
        raise RoutedError(f"{path} holds no nets")

    # the header's total of each net is the sum of its capacitors, ground and coupling alike
    for net, total in totals.items():
        if abs(sums[net] - total) > max(1e-3 * total, 1e-19):
            raise RoutedError(f"{path}: net {net} totals {total:.4g} F but its capacitors add up to {sums[net]:.4g} F")
    return totals


# SPICE

def spice(name, ports, instances, pins, digest, source):
    lines = [f"* generated by {GENERATOR} from {source} (make logic_wiring); do not edit",
             "* the flow's final netlist of tdc_control, with its clock tree and the flow's buffers",
             f"* rtl sha256 {digest}",
             "",
             f".subckt {SUBCKT} " + " ".join(spice_name(port) for port in ports) + " " + " ".join(POWER)]
    seen = set()
    for cell, instance, connected in instances:
        if not set(connected) - set(POWER):
            continue
        if cell not in pins:
            raise RoutedError(f"{instance}: cell {cell} has no subcircuit in the kit")
        order = pins[cell]
        missing = [pin for pin in connected if pin not in order]
        if missing:
            raise RoutedError(f"{instance}: {cell} has no pin {' '.join(missing)}")
        words = []
        for pin in order:
            if pin in POWER:
                words.append(pin)
            elif pin in connected:
                words.append(spice_name(connected[pin]))
            else:
                words.append(f"{spice_name(instance)}.{pin}")
        line = f"x{spice_name(instance)} " + " ".join(words) + f" {cell}"
        if line.split()[0] in seen:
            raise RoutedError(f"instance {instance} twice")
        seen.add(line.split()[0])
        lines.append(line)
    lines += [f".include {WIRING.name}", ".ends", ""]
    return "\n".join(lines)


def wiring(totals, nets, source):
    unknown = sorted(set(totals) - nets)
    if unknown:
        raise RoutedError(f"{len(unknown)} SPEF nets are not in the netlist: {' '.join(unknown[:5])}")
    lines = [f"* generated by {GENERATOR} from {source} (make logic_wiring); do not edit",
             "* Each routed net carries its total capacitance from the SPEF, coupling included, as one",
             "* capacitor to VSS. The routed netlist includes this file inside its subcircuit.",
             f"* {len(totals)} nets, {1e12 * sum(totals.values()):.4f} pF in all",
             ""]
    for index, net in enumerate(sorted(totals), 1):
        if totals[net] > 0:
            lines.append(f"cw{index} {spice_name(net)} VSS {1e15 * totals[net]:.4g}f")
    lines.append("")
    return "\n".join(lines)


def generate(results, cells, rtl):
    name, ports, instances = read_netlist(results / "6_final.v")
    if name != "tdc_control":
        raise RoutedError(f"{results / '6_final.v'} holds {name}, not tdc_control")
    totals = read_spef(results / "6_final.spef")
    nets = set(ports)
    for _, _, connected in instances:
        nets.update(connected.values())
    nets -= set(POWER)
    totals = {net: value for net, value in totals.items() if net not in POWER}
    source = "the flow's 6_final.v and 6_final.spef"
    return (spice(name, ports, instances, cell_pins(cells), rtl_digest(rtl), source),
            wiring(totals, nets, source))


def main():
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    try:
        netlist, caps = generate(RESULTS, cells, RTL)
    except RoutedError as error:
        print(f"routed_logic: {error}", file=sys.stderr)
        return 1
    NETLIST.write_text(netlist)
    WIRING.write_text(caps)
    print(f"routed_logic: {NETLIST.relative_to(ROOT)} and {WIRING.relative_to(ROOT)} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
