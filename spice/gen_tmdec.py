#!/usr/bin/env python3
# ============================================================================
# gen_tmdec.py    writes the decoder subcircuit from the flow netlist
# ============================================================================
"""Turn the flow's final Verilog of comtap_tmdec into a SPICE subcircuit.

    python3 spice/gen_tmdec.py [NETLIST [OUTPUT]]

NETLIST defaults to the flow's 6_final.v under build/flow, OUTPUT to
build/flow/comtap_tmdec.spice. Pin orders come from the kit's own cell
subcircuits under $PDK_ROOT, read at every run.
"""

import os
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/flow/results/sky130hd/comtap_tmdec/base/6_final.v"
OUTPUT = ROOT / "build/flow/comtap_tmdec.spice"
KIT = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

MODULE = "comtap_tmdec"
LIBRARY = "sky130_fd_sc_hd__"
INPUTS = ["rst_n", "tm1", "tm0"]
OUTPUTS = ["s1", "s2", "s3", "s4", "s56", "s7", "s8", "s9", "busen"]
PORTS = ["vdd", "vss"] + INPUTS + OUTPUTS
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
RULE = "* " + "=" * 76


class NetlistError(Exception):
    pass


# ============================================================================
# Kit cells
# ============================================================================

def kit_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_file():
        raise NetlistError(f"no cell netlist at {path}")
    return path


def read_kit(text):
    """Pins in .subckt order, device count and driving pins of every cell.

    A pin drives if it reaches a device anywhere but a MOS gate, so a cell's
    outputs (and a tie cell's resistor ends) drive and its inputs do not.
    Every pin on an instance of another cell counts as driving, which errs
    only in the macro cells that the flow never places.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    name = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f"{words[1]} opens inside {name}")
            name = words[1]
            cells[name] = (words[2:], 0, set())
        elif keyword == ".ends":
            name = None
        elif name is not None:
            pins, devices, drivers = cells[name]
            models = [index for index, word in enumerate(words)
                      if word.startswith(("sky130_fd_pr__", LIBRARY))]
            if not models:
                raise NetlistError(f"unparsed device line in {name}: {line.strip()}")
            nodes = words[1:models[0]]
            if "fet" in words[models[0]]:
                nodes = nodes[:1] + nodes[2:]
            drivers |= set(nodes) & set(pins)
            cells[name] = (pins, devices + 1, drivers)
    if name is not None:
        raise NetlistError(f"{name} has no .ends")
    if not cells:
        raise NetlistError("the kit netlist holds no .subckt")
    return cells


# ============================================================================
# Flow netlist
# ============================================================================

def identifier(word):
    word = word.strip()
    if word.startswith("\\"):
        word = word[1:]
    if not re.fullmatch(r"[A-Za-z0-9_$\[\].]+", word):
        raise NetlistError(f"cannot use {word!r} as a SPICE name")
    return word


def read_netlist(text):
    """Module name, port directions and cell instances of a gate netlist."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)

    modules = re.findall(r"\bmodule\s+(\S+?)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    name, header, body = modules[0]
    header_ports = [identifier(word) for word in header.split(",") if word.strip()]

    directions = {}
    instances = []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout", "wire"):
            declared = statement[len(keyword):].strip()
            if not declared or declared.startswith("["):
                raise NetlistError(f"unsupported declaration: {statement}")
            names = [identifier(word) for word in declared.split(",")]
            if keyword != "wire":
                for port in names:
                    directions[port] = keyword
            continue
        if keyword == "assign":
            raise NetlistError(f"assign has no SPICE counterpart: {statement}")
        match = re.fullmatch(r"(\S+)\s+(\S+)\s*\((.*)\)", statement)
        if not match:
            raise NetlistError(f"unparsed statement: {statement}")
        cell, instance, pins = match.groups()
        connections = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", pins):
            net = net.strip()
            if re.search(r"'[bBhHdD]", net):
                raise NetlistError(f"{instance}.{pin} is tied to a constant")
            connections[pin] = identifier(net) if net else ""
        if re.sub(r"\.(\w+)\s*\(([^()]*)\)|[\s,]", "", pins):
            raise NetlistError(f"unparsed connections of {instance}: {pins}")
        instances.append((cell, identifier(instance), connections))

    if sorted(header_ports) != sorted(directions):
        raise NetlistError("module header and port declarations differ")
    return name, directions, instances


# ============================================================================
# Subcircuit
# ============================================================================

def subcircuit(netlist_text, kit, source):
    name, directions, instances = read_netlist(netlist_text)
    if name != MODULE:
        raise NetlistError(f"module is {name}, not {MODULE}")
    want = {port: "input" for port in INPUTS} | {port: "output" for port in OUTPUTS}
    if directions != want:
        raise NetlistError(f"ports {directions} are not those of {MODULE}")

    dropped = Counter()
    driven = set()
    lines = []
    for cell, instance, connections in instances:
        if not cell.startswith(LIBRARY):
            raise NetlistError(f"{instance} is {cell}, not a {LIBRARY[:-2]} cell")
        if cell not in kit:
            raise NetlistError(f"{cell} is not in the kit netlist")
        pins, devices, drivers = kit[cell]
        if devices == 0:
            dropped[cell] += 1
            continue
        unknown = set(connections) - set(pins)
        if unknown:
            raise NetlistError(f"{instance} connects {sorted(unknown)}, not pins of {cell}")
        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif connections.get(pin):
                nodes.append(connections[pin])
            else:
                nodes.append(f"open_{instance}_{pin}")
        lines.append((f"x{instance}", nodes, cell))
        driven.update(connections[pin] for pin in drivers - set(SUPPLIES) if connections.get(pin))
    if not lines:
        raise NetlistError("the netlist holds no cell with devices")
    undriven = [port for port in OUTPUTS if port not in driven]
    if undriven:
        raise NetlistError(f"no cell drives the output {', '.join(undriven)}")

    width = max(len(instance) for instance, _, _ in lines)
    text = [
        RULE,
        f"* {MODULE}.spice    generated decoder netlist of {LIBRARY[:-2]} cells",
        RULE,
        "* Generated by spice/gen_tmdec.py from the final netlist of the OpenROAD flow,",
        f"* {source}.",
        "* Edit rtl/comtap_tmdec.sv and rerun the flow and the script. Pins follow the",
        "* kit's cell subcircuits, with VPWR and VPB on vdd and VGND and VNB on vss.",
        "* Cells without devices are left out:" + ("" if dropped else " none."),
    ]
    text += [f"*   {count} {cell}" for cell, count in sorted(dropped.items())]
    text += [
        "",
        f".subckt {MODULE} " + " ".join(PORTS),
        "",
    ]
    for instance, nodes, cell in lines:
        text.append(f"{instance:<{width}} " + " ".join(nodes) + f" {cell}")
    text += ["", f".ends {MODULE}"]
    return "\n".join(text) + "\n"


def main(argv):
    netlist = Path(argv[1]) if len(argv) > 1 else NETLIST
    output = Path(argv[2]) if len(argv) > 2 else OUTPUT
    try:
        if not netlist.is_file():
            raise NetlistError(f"no flow netlist at {netlist}")
        kit = read_kit(kit_path().read_text())
        source = netlist.resolve()
        if source.is_relative_to(ROOT):
            source = source.relative_to(ROOT)
        text = subcircuit(netlist.read_text(), kit, source)
    except NetlistError as error:
        print(f"gen_tmdec: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
