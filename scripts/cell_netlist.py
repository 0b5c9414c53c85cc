#!/usr/bin/env python3
# ==============================================================================
# cell_netlist.py             Yosys JSON to a SPICE netlist of kit cells
# ==============================================================================
import argparse
import json
import os
import re
import sys

TOP_PORTS = ["CLK", "PG", "PD", "SW_ON", "RST_N", "CHECK"]
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
SYNTH_COMMAND = "TMPDIR=/tmp yosys -c scripts/synth_sequencer.tcl"


def kit_spice_default():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def read_subckt_ports(path):
    """Port order of every .subckt in the kit's cell netlist."""
    ports = {}
    current = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                current = None
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
                ports[current] = [word for word in words[2:] if "=" not in word]
            elif words[0] == "+" and current is not None:
                ports[current] += [word for word in words[1:] if "=" not in word]
            else:
                current = None
    return ports


def plain(name):
    name = name.lstrip("\\$")
    name = re.sub(r"[\[\]]", "_", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    name = re.sub(r"_+", "_", name).strip("_")
    return name or "net"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="netlist written by Yosys write_json")
    parser.add_argument("output", help="SPICE netlist to write")
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--kit", default=kit_spice_default(), help="kit cell SPICE")
    args = parser.parse_args()

    with open(args.json) as handle:
        module = json.load(handle)["modules"][args.top]
    kit_ports = read_subckt_ports(args.kit)

    # Net names
    # Ports keep their names, public nets get plain ones, the rest are numbered.
    names = {}
    used = set(TOP_PORTS) | {"VDD", "VSS"}
    for port, info in module["ports"].items():
        if port not in TOP_PORTS or len(info["bits"]) != 1:
            sys.exit(f"Error: unexpected port {port}")
        names[info["bits"][0]] = port
    netnames = sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0))
    for netname, info in netnames:
        bits = info["bits"]
        for offset, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            if info.get("hide_name", 0):
                base = f"n{bit}"
            else:
                base = plain(netname if len(bits) == 1 else f"{netname}_{offset}")
            candidate, suffix = base, 1
            while candidate in used:
                candidate, suffix = f"{base}_{suffix}", suffix + 1
            used.add(candidate)
            names[bit] = candidate

    # Instances
    lines = []
    cells = sorted(module["cells"].items(),
                   key=lambda item: (item[1]["type"], item[0]))
    flops = 0
    instance_names = set()
    for index, (cellname, cell) in enumerate(cells):
        kind = cell["type"]
        if kind not in kit_ports:
            sys.exit(f"Error: {cellname} is {kind}, which the kit's SPICE lacks")
        connections = cell["connections"]
        if "Q" in connections or "GCLK" in connections:
            flops += "Q" in connections
        if cellname.startswith("$"):
            output_pin = next((pin for pin in ("Q", "GCLK", "X", "Y") if pin in connections), None)
            base = names.get(connections[output_pin][0], f"u{index}") if output_pin else f"u{index}"
            base = f"{base}_{kind.split('__')[-1]}"
        else:
            base = plain(cellname)
        instance, suffix = f"X{base}", 1
        while instance.lower() in instance_names:
            instance, suffix = f"X{base}_{suffix}", suffix + 1
        instance_names.add(instance.lower())

        nodes = []
        for pin in kit_ports[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in connections:
                bit = connections[pin][0]
                if not isinstance(bit, int):
                    sys.exit(f"Error: constant {bit} on {cellname}.{pin}, map it to a tie cell")
                nodes.append(names[bit])
            else:
                nodes.append(f"{instance[1:]}_{pin}_open")
        lines.append(f"{instance:<28} {' '.join(nodes)} {kind}")

    command = " ".join(["python3"] + [os.path.relpath(sys.argv[0])] + sys.argv[1:])
    with open(args.output, "w") as handle:
        handle.write("* " + "=" * 78 + "\n")
        handle.write(f"* {os.path.basename(args.output):<27} Sequencer as sky130_fd_sc_hd cells\n")
        handle.write("* " + "=" * 78 + "\n")
        handle.write("* Generated, not edited. Built from rtl/sequencer.sv by\n")
        handle.write(f"*   {SYNTH_COMMAND}\n")
        handle.write(f"*   {command}\n")
        handle.write(f"* {len(cells)} cells, {flops} flip-flops. The kit's cell netlists are not\n")
        handle.write("* included here, the simulation supplies them.\n\n")
        handle.write(f".subckt {args.top} {' '.join(TOP_PORTS)} VDD VSS\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(f".ends {args.top}\n")
    print(f"{args.output}: {len(cells)} cells, {flops} flip-flops")


if __name__ == "__main__":
    main()
