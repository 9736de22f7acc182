#!/usr/bin/env python3
# Gate netlist to SPICE

import argparse
import json
import os
import re
import sys

SUPPLIES = {"VDD": "VDDD", "VSS": "VSS"}


def fail(message):
    sys.exit(f"gates_to_spice: error: {message}")


def read_subckts(path):
    """Return {cell: [pin, ...]} from the .subckt lines of a SPICE library."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:].strip()
            else:
                lines.append(raw.strip())

    subckts = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            subckts[words[1]] = [w for w in words[2:] if "=" not in w]
    return subckts


def spice_name(name):
    """Make a node or instance name; a leading digit would read as a number, and 0 is ground."""
    name = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_")
    if not name or name[0].isdigit():
        name = "n" + name
    return name


def port_bits(name, port):
    """Yield (spice net, bit) for a port, most significant bit first."""
    bits = port["bits"]
    if len(bits) == 1:
        yield name, bits[0]
        return
    offset = port.get("offset", 0)
    indices = [offset + i for i in range(len(bits))]
    if port.get("upto", 0):
        indices.reverse()
    for index, bit in sorted(zip(indices, bits), reverse=True):
        yield f"{name}{index}", bit


def name_nets(module):
    """Map every bit to one SPICE net name; ports keep their own names."""
    names = {}
    ports = []
    for name, port in module["ports"].items():
        for net, bit in port_bits(name, port):
            if isinstance(bit, str):
                fail(f"port {net} is tied to the constant '{bit}'")
            if bit in names:
                fail(f"ports {names[bit]} and {net} share one net; split them with insbuf")
            names[bit] = net
            ports.append(net)

    taken = set(names.values()) | set(SUPPLIES.values())
    for name, netname in sorted(module["netnames"].items()):
        if netname.get("hide_name", 0):
            continue
        bits = netname["bits"]
        offset = netname.get("offset", 0)
        for i, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            net = spice_name(name) if len(bits) == 1 else f"{spice_name(name)}_{offset + i}"
            while net in taken:
                net += "_"
            names[bit] = net
            taken.add(net)

    # Name the nets that Yosys left without a public name
    for cell in module["cells"].values():
        for bits in cell["connections"].values():
            for bit in bits:
                if isinstance(bit, str) or bit in names:
                    continue
                net = f"net{bit}"
                while net in taken:
                    net += "_"
                names[bit] = net
                taken.add(net)
    return ports, names


def net_of(names, bit, where):
    if isinstance(bit, str):
        fail(f"{where} is tied to the constant '{bit}'; run hilomap")
    return names[bit]


def convert(netlist, library, top):
    with open(netlist) as handle:
        design = json.load(handle)
    if top not in design["modules"]:
        fail(f"module {top} is not in {netlist}")
    module = design["modules"][top]
    subckts = read_subckts(library)
    ports, names = name_nets(module)

    for supply in SUPPLIES.values():
        if supply in ports:
            fail(f"port {supply} clashes with a supply")

    instances = []
    counts = {}
    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        label = spice_name(cell_name)
        if kind not in subckts:
            fail(f"cell {label} has type {kind}, which the kit SPICE does not define")

        pins = cell["connections"]
        for pin in pins:
            if pin not in subckts[kind]:
                fail(f"cell {label} ({kind}) has pin {pin}, which its .subckt lacks")

        nodes = []
        for pin in subckts[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in pins:
                bits = pins[pin]
                if len(bits) != 1:
                    fail(f"cell {label} pin {pin} is {len(bits)} bits wide")
                nodes.append(net_of(names, bits[0], f"cell {label} pin {pin}"))
            else:
                fail(f"cell {label} ({kind}) leaves pin {pin} unconnected")

        instances.append(f"X{label} {' '.join(nodes)} {kind}")
        counts[kind] = counts.get(kind, 0) + 1

    return ports, instances, counts


def main():
    parser = argparse.ArgumentParser(description="Write a Yosys JSON gate netlist as a SPICE subckt of kit cells.")
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--library", help="SPICE file with the cells' .subckt lines (default: the kit's sg13g2_stdcell.spice)")
    parser.add_argument("--top", default="sequencer")
    args = parser.parse_args()

    library = args.library
    if library is None:
        if "PDK_ROOT" not in os.environ:
            fail("PDK_ROOT is not set and no --library was given")
        library = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

    # Map cells and nets
    print(f"gates_to_spice: reading {args.netlist} and {library}")
    ports, instances, counts = convert(args.netlist, library, args.top)

    # Write the subckt
    header = ".subckt " + " ".join([args.top] + ports + list(SUPPLIES.values()))
    with open(args.output, "w") as out:
        out.write(f"* Generated by scripts/gates_to_spice.py from {args.netlist}; do not edit\n")
        out.write(header + "\n")
        out.write("\n".join(instances) + "\n")
        out.write(f".ends {args.top}\n")

    # Report the cell count
    for kind in sorted(counts):
        print(f"gates_to_spice: {counts[kind]:4d} {kind}")
    print(f"gates_to_spice: wrote {len(instances)} cells to {args.output}")


if __name__ == "__main__":
    main()
