import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY_PINS = ("VDD", "VSS")


def cell_pin_orders(spice_library):
    """Map each kit cell to its SPICE pin order."""
    orders = {}
    for line in Path(spice_library).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            orders[fields[1]] = fields[2:]
    return orders


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.strip("\\")).strip("_") or "net"


def net_names(module):
    """Name every bit after its Yosys net, preferring public names."""
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = spice_name(name if len(bits) == 1 else f"{name}_{index}")
    return names


def convert(netlist, spice_library, top, supply, ground):
    module = netlist["modules"][top]
    orders = cell_pin_orders(spice_library)
    names = net_names(module)

    ports = []
    for name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            raise ValueError(f"port {name} is not split into single bits")
        ports.append(names[port["bits"][0]])

    lines = [f".subckt {top} {' '.join(ports)} {supply} {ground}"]
    for instance, cell in module["cells"].items():
        if cell["type"] not in orders:
            raise ValueError(f"cell {cell['type']} is not in the kit's SPICE library")
        nodes = []
        for pin in orders[cell["type"]]:
            if pin == "VDD":
                nodes.append(supply)
            elif pin == "VSS":
                nodes.append(ground)
            else:
                bits = cell["connections"].get(pin)
                if not bits or not isinstance(bits[0], int):
                    raise ValueError(f"pin {pin} of {instance} is unconnected or constant")
                nodes.append(names[bits[0]])
        lines.append(f"x{spice_name(instance)} {' '.join(nodes)} {cell['type']}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the synthesised sequencer as a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("library", help="kit standard-cell SPICE library")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--supply", default="vddd")
    parser.add_argument("--ground", default="vss")
    arguments = parser.parse_args()

    netlist = json.loads(Path(arguments.netlist).read_text())
    text = convert(netlist, arguments.library, arguments.top, arguments.supply, arguments.ground)
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
