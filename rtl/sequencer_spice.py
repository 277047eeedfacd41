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


def subcircuit(netlist, name, orders, supply, ground, switched):
    """Write one module as a subcircuit of kit cells and of the modules below it."""
    module = netlist["modules"][name]
    names = net_names(module)

    ports = []
    for port_name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            raise ValueError(f"port {port_name} of {name} is not split into single bits")
        ports.append(names[port["bits"][0]])

    lines = [f".subckt {spice_name(name)} {' '.join(ports)} {supply} {ground}"]
    children = []
    for instance, cell in module["cells"].items():
        if cell["type"] in netlist["modules"] and cell["type"] not in orders:
            child = netlist["modules"][cell["type"]]
            nodes = [names[cell["connections"][pin][0]] for pin in child["ports"]]
            lines.append(f"x{spice_name(instance)} {' '.join(nodes)} {switched} {ground} {spice_name(cell['type'])}")
            children.append(cell["type"])
            continue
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
    return lines, children


def convert(netlist, spice_library, top, supply, ground, header_gate):
    orders = cell_pin_orders(spice_library)
    switched = f"{supply}_switched"
    lines, children = subcircuit(netlist, top, orders, supply, ground, switched)

    # SWITCHED RAIL
    # Every module below the top sits on one rail behind a thick-oxide header, whose gate
    # the top's always-on logic drives. With 1.08 V of gate drive the header alone would let
    # the rail dip by half a volt while the counter flops switch, so a MIM capacitor on the
    # rail supplies the clock edges.
    if children:
        if header_gate not in net_names(netlist["modules"][top]).values():
            raise ValueError(f"the top has no net {header_gate} for the header's gate")
        lines.append(f"xheader {switched} {header_gate} {supply} {supply} sg13_hv_pmos w=80u l=0.45u ng=4")
        lines.append(f"xcswitched {switched} {ground} cap_cmim w=20u l=20u")
    lines.append(f".ends {spice_name(top)}")

    for child in dict.fromkeys(children):
        child_lines, grandchildren = subcircuit(netlist, child, orders, "vdd", ground, "vdd")
        if grandchildren:
            raise ValueError(f"{child} has modules of its own, which would share its rail")
        lines += [""] + child_lines + [f".ends {spice_name(child)}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the synthesised sequencer as a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("library", help="kit standard-cell SPICE library")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--supply", default="vddd")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--header-gate", default="header_n", help="always-on net that switches the header")
    arguments = parser.parse_args()

    netlist = json.loads(Path(arguments.netlist).read_text())
    text = convert(netlist, arguments.library, arguments.top, arguments.supply, arguments.ground, arguments.header_gate)
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
