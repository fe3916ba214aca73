#!/usr/bin/env python3
# ===========================================================================
# gates_to_spice.py       Gate-level Verilog to an sg13g2 SPICE subcircuit
# ===========================================================================

import argparse
import os
import re
import sys
from pathlib import Path

STDCELL = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
KIT_SPICE = STDCELL / "spice" / "sg13g2_stdcell.spice"
KIT_VERILOG = STDCELL / "verilog" / "sg13g2_stdcell.v"
POWER_PINS = {"VDD": "vdd", "VSS": "vss"}
RULE = "* " + "-" * 76

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=])
""", re.VERBOSE)


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------------------
# Kit cells
# ---------------------------------------------------------------------------

def read_kit_pins(path):
    # .subckt lines, with any + continuation lines joined
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the kit's SPICE cells {path}: {error}")
    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and len(fields) > 2:
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"{path} holds no .subckt line")
    return pins


def read_kit_outputs(path):
    # Output pins of each Verilog cell model, the only pins that may stay open
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the kit's Verilog cells {path}: {error}")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.DOTALL)
    outputs = {}
    for match in re.finditer(r"\bmodule\s+(\w+)(.*?)\bendmodule\b", text, re.DOTALL):
        names = set()
        for declaration in re.finditer(r"\boutput\b([^;]*);", match.group(2)):
            names.update(re.findall(r"[A-Za-z_]\w*", re.sub(r"\[[^\]]*\]|\b(reg|wire)\b", " ",
                                                            declaration.group(1))))
        outputs[match.group(1)] = names
    return outputs


# ---------------------------------------------------------------------------
# Verilog reader
# ---------------------------------------------------------------------------

def tokenize(text):
    text = re.sub(r"/\*.*?\*/", lambda match: " " * len(match.group(0)), text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", "", text)
    tokens, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: unexpected text {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group(0)
        if kind != "space":
            if kind == "escaped":
                kind, value = "name", value[1:]
            tokens.append((kind, value, line))
        line += value.count("\n") if kind == "space" else 0
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else ("end", "", -1)

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] == "end":
            raise NetlistError("netlist ends in the middle of a statement")
        if (kind and token[0] != kind) or (value and token[1] != value):
            wanted = value or kind
            raise NetlistError(f"line {token[2]}: expected {wanted}, found {token[1]!r}")
        self.index += 1
        return token[1]

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] in ("symbol", "name"):
            self.index += 1
            return True
        return False

    def range(self):
        if not self.accept("["):
            return None
        high = int(self.take("number"))
        self.take("symbol", ":")
        low = int(self.take("number"))
        self.take("symbol", "]")
        return high, low

    def net(self):
        token = self.peek()
        if token[0] == "constant":
            raise NetlistError(f"line {token[2]}: constant {token[1]} on a pin, "
                               "tie cells are expected to drive constants")
        if token[1] == "{":
            raise NetlistError(f"line {token[2]}: concatenation on a pin is not supported")
        name = self.take("name")
        if self.accept("["):
            bit = int(self.take("number"))
            self.take("symbol", "]")
            return (name, bit)
        return (name, None)

    def module(self):
        modules = []
        while self.peek()[0] != "end":
            modules.append(self.one_module())
        if len(modules) != 1:
            raise NetlistError(f"expected one flat module, found {len(modules)}")
        return modules[0]

    def one_module(self):
        self.take("name", "module")
        module = {"name": self.take("name"), "ports": [], "wires": {}, "cells": [],
                  "assigns": [], "directions": {}}
        if self.accept("("):
            if not self.accept(")"):
                module["ports"].append(self.take("name"))
                while self.accept(","):
                    module["ports"].append(self.take("name"))
                self.take("symbol", ")")
        self.take("symbol", ";")

        while not self.accept("endmodule"):
            keyword = self.take("name")
            if keyword in ("input", "output", "inout", "wire"):
                self.declaration(module, keyword)
            elif keyword == "assign":
                left = self.net()
                self.take("symbol", "=")
                right = self.net()
                self.take("symbol", ";")
                module["assigns"].append((left, right))
            else:
                module["cells"].append(self.instance(keyword))
        return module

    def declaration(self, module, keyword):
        self.accept("wire")
        width = self.range()
        names = [self.take("name")]
        while self.accept(","):
            names.append(self.take("name"))
        self.take("symbol", ";")
        for name in names:
            previous = module["wires"].get(name)
            if previous is not None and previous != width:
                raise NetlistError(f"{name} is declared with two widths")
            module["wires"][name] = width
            if keyword != "wire":
                module["directions"][name] = keyword

    def instance(self, cell):
        name = self.take("name")
        self.take("symbol", "(")
        pins = {}
        if not self.accept(")"):
            while True:
                self.take("symbol", ".")
                pin = self.take("name")
                self.take("symbol", "(")
                net = None if self.accept(")") else self.net()
                if net is not None:
                    self.take("symbol", ")")
                if pin in pins:
                    raise NetlistError(f"instance {name} connects pin {pin} twice")
                pins[pin] = net
                if self.accept(")"):
                    break
                self.take("symbol", ",")
        self.take("symbol", ";")
        return {"cell": cell, "name": name, "pins": pins}


# ---------------------------------------------------------------------------
# Nets
# ---------------------------------------------------------------------------

def spice_name(text):
    return re.sub(r"[^a-z0-9_]", "_", text.lower())


def bits(module, name):
    width = module["wires"].get(name)
    if name not in module["wires"]:
        raise NetlistError(f"net {name} is not declared")
    if width is None:
        return [(name, None)]
    high, low = width
    step = -1 if high >= low else 1
    return [(name, bit) for bit in range(high, low + step, step)]


def require_declared(module, net):
    name, bit = net
    if name not in module["wires"]:
        raise NetlistError(f"net {name} is not declared")
    width = module["wires"][name]
    if (width is None) != (bit is None):
        raise NetlistError(f"net {name} is used with the wrong width")
    if bit is not None and not min(width) <= bit <= max(width):
        raise NetlistError(f"bit {bit} of {name} lies outside its range")


class Nets:
    # Union of nets joined by assign, each group named after its port if it
    # has one. Names are lowered and cleaned for SPICE and must stay unique.

    def __init__(self, module):
        self.module = module
        self.parent = {}
        self.ports = [bit for port in module["ports"] for bit in bits(module, port)]

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, left, right):
        self.parent[self.find(left)] = self.find(right)

    def names(self):
        used, chosen = {}, {}
        port_of = {}
        for port in self.ports:
            root = self.find(port)
            if root in port_of:
                raise NetlistError(f"ports {text(port_of[root])} and {text(port)} are joined, "
                                   "which a subcircuit can't express")
            port_of[root] = port
        for net in list(self.parent):
            root = self.find(net)
            label = port_of.get(root, root)
            name = spice_name(text(label))
            if name in POWER_PINS.values() and label not in self.ports:
                raise NetlistError(f"net {text(label)} clashes with a power net")
            if used.setdefault(name, label) != label:
                raise NetlistError(f"nets {text(used[name])} and {text(label)} both become {name}")
            chosen[net] = name
        return chosen


def text(net):
    name, bit = net
    return name if bit is None else f"{name}[{bit}]"


# ---------------------------------------------------------------------------
# Subcircuit
# ---------------------------------------------------------------------------

def convert(verilog, kit_pins, kit_outputs):
    module = Parser(tokenize(verilog)).module()
    for port in module["ports"]:
        if module["directions"].get(port) not in ("input", "output"):
            raise NetlistError(f"port {port} has no input or output declaration")
    for name in module["directions"]:
        if name not in module["ports"]:
            raise NetlistError(f"{name} is declared as a port but is not in the port list")
    if not module["cells"]:
        raise NetlistError(f"module {module['name']} holds no cell")

    nets = Nets(module)
    for port in nets.ports:
        nets.find(port)
    for left, right in module["assigns"]:
        require_declared(module, left)
        require_declared(module, right)
        nets.join(left, right)

    lines, open_pins = [], []
    for cell in module["cells"]:
        if cell["cell"] not in kit_pins:
            raise NetlistError(f"cell {cell['cell']} of instance {cell['name']} is not in the kit")
        order = kit_pins[cell["cell"]]
        signal_pins = [pin for pin in order if pin not in POWER_PINS]
        for pin in cell["pins"]:
            if pin not in signal_pins:
                raise NetlistError(f"instance {cell['name']}: {cell['cell']} has no pin {pin}")
        for pin, net in cell["pins"].items():
            if net is not None:
                require_declared(module, net)
                nets.find(net)
        lines.append((cell, order))

    names = nets.names()
    instances, seen = [], set()
    for cell, order in lines:
        label = "x" + spice_name(cell["name"])
        if label in seen:
            raise NetlistError(f"instance {cell['name']} repeats the name {label}")
        seen.add(label)
        connections = []
        for pin in order:
            if pin in POWER_PINS:
                connections.append(POWER_PINS[pin])
                continue
            net = cell["pins"].get(pin)
            if net is None:
                if pin not in kit_outputs.get(cell["cell"], ()):
                    raise NetlistError(f"input {pin} of instance {cell['name']} is left open")
                net_name = f"{label}_{spice_name(pin)}_open"
                open_pins.append(net_name)
                connections.append(net_name)
            else:
                connections.append(names[net])
        instances.append(f"{label.upper()} {' '.join(connections)} {cell['cell']}")

    clash = set(open_pins) & set(names.values())
    if clash:
        raise NetlistError(f"open-pin net {sorted(clash)[0]} clashes with a netlist net")
    ports = ["vdd", "vss"] + [names[port] for port in nets.ports]
    return module["name"], ports, instances


def banner(name, source, netlist, synthesis):
    return [
        RULE,
        f"* {name}.spice   generated sg13g2 netlist of {name}",
        RULE,
        f"* Generated by scripts/gates_to_spice.py from {netlist},",
        f"* which {synthesis} synthesises from {source}.",
        "* Edit the source and regenerate, never this file.",
        "",
    ]


def write_subckt(name, ports, instances, source, netlist, synthesis):
    lines = banner(name, source, netlist, synthesis)
    lines.append(f".subckt {name} {' '.join(ports)}")
    lines += instances
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Type a flat sg13g2 gate-level netlist into a SPICE subcircuit.")
    parser.add_argument("netlist", help="flat gate-level Verilog written by Yosys")
    parser.add_argument("output", help="SPICE subcircuit to write")
    parser.add_argument("--source", default="rtl/stride_chop_ctrl.sv", help="RTL named in the banner")
    parser.add_argument("--synthesis", default="scripts/stride_chop_ctrl_synth.tcl",
                        help="synthesis script named in the banner")
    parser.add_argument("--kit-spice", help="kit SPICE cells (default under $PDK_ROOT)")
    parser.add_argument("--kit-verilog", help="kit Verilog cells (default under $PDK_ROOT)")
    args = parser.parse_args()

    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit_spice = args.kit_spice or pdk / KIT_SPICE
    kit_verilog = args.kit_verilog or pdk / KIT_VERILOG
    try:
        verilog = Path(args.netlist).read_text()
        name, ports, instances = convert(verilog, read_kit_pins(kit_spice), read_kit_outputs(kit_verilog))
    except (OSError, NetlistError) as error:
        print(f"gates_to_spice.py: {args.netlist}: {error}", file=sys.stderr)
        return 1

    netlist = Path(args.netlist)
    if netlist.is_absolute():
        try:
            netlist = netlist.relative_to(Path.cwd())
        except ValueError:
            netlist = Path(netlist.name)
    Path(args.output).write_text(write_subckt(name, ports, instances, args.source, netlist.as_posix(),
                                              args.synthesis))
    print(f"{args.output}: {len(instances)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
