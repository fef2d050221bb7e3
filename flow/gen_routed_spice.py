import os
import re
import sys

SUBCKT = "gavit_sar_routed"
PORTS = (["ready", "dec", "clks", "rst_n"] + [f"up[{k}]" for k in range(8, -1, -1)]
         + [f"dn[{k}]" for k in range(8, -1, -1)] + ["eoc"] + [f"dout[{k}]" for k in range(9, -1, -1)]
         + ["done"])
SUPPLIES = ["VDD", "VSS"]
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd")
KIT_SPICE = os.path.join(KIT, "spice", "sky130_fd_sc_hd.spice")
KIT_LEF = os.path.join(KIT, "lef", "sky130_fd_sc_hd.lef")


class NetlistError(Exception):
    """The netlist holds what this script does not read, or names what the kit lacks."""


def kit_cells(text):
    """{cell: (pins, has_devices)} from the kit's SPICE library."""
    cells, name, pins, devices = {}, None, [], False
    lines = []
    for line in text.splitlines():            # join continuation lines
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name, pins, devices = words[1], [w for w in words[2:] if "=" not in w], False
        elif keyword == ".ends":
            if name is not None:
                cells[name] = (pins, devices)
            name = None
        elif name is not None and not keyword.startswith("."):
            devices = True
    return cells


def kit_outputs(text):
    """{cell: set of output pins} from the kit's LEF."""
    outputs, macro, pin = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            macro, pin = words[1], None
            outputs[macro] = set()
        elif len(words) >= 2 and words[0] == "PIN" and macro:
            pin = words[1]
        elif len(words) >= 2 and words[0] == "DIRECTION" and macro and pin and words[1] == "OUTPUT":
            outputs[macro].add(pin)
    return outputs


def statements(text):
    """The module's statements, comments and attributes removed."""
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", "", text, flags=re.S)
    return [s.strip() for s in text.split(";") if s.strip()]


IDENT = r"(?:\\\S+|[A-Za-z_][\w$]*)(?:\s*\[\d+\])?"


def net_name(word):
    """A Verilog net reference as one name: escapes dropped, 'up [3]' as 'up[3]'."""
    word = word.strip()
    if word.startswith("\\"):
        word = word[1:]
    return re.sub(r"\s+", "", word)


def parse(text):
    """(ports {name: width or None}, instances [(cell, name, {pin: net})], aliases [(a, b)])."""
    body = statements(text)
    if not body or not body[0].startswith("module"):
        raise NetlistError("no module")
    ports, instances, aliases = {}, [], []
    for statement in body[1:]:
        words = statement.split()
        head = words[0]
        if head == "endmodule":
            break
        if head in ("input", "output", "inout"):
            match = re.fullmatch(r"(?:input|output|inout)\s*(?:\[(\d+):(\d+)\])?\s*(" + IDENT + r")", statement)
            if not match:
                raise NetlistError(f"cannot read: {statement!r}")
            msb, lsb, name = match.groups()
            if msb is not None and int(lsb) != 0:
                raise NetlistError(f"bus {name} does not end at 0")
            ports[net_name(name)] = None if msb is None else int(msb) + 1
        elif head == "wire":
            continue
        elif head == "assign":
            match = re.fullmatch(r"assign\s+(" + IDENT + r")\s*=\s*(" + IDENT + r")", statement)
            if not match:
                raise NetlistError(f"cannot read: {statement!r}")
            aliases.append((net_name(match.group(1)), net_name(match.group(2))))
        else:
            match = re.fullmatch(r"(\S+)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)", statement, flags=re.S)
            if not match:
                raise NetlistError(f"cannot read: {statement!r}")
            cell, name, pins_text = match.groups()
            pins = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", pins_text):
                if net.strip():
                    if re.search(r"'[bhd]|\{", net):
                        raise NetlistError(f"{name}.{pin}: a constant or concatenation ({net.strip()})")
                    pins[pin] = net_name(net)
            instances.append((cell, net_name(name), pins))
    return ports, instances, aliases


def spice_node(net):
    """A SPICE node name: bus bits of ports as up8, every other character outside [A-Za-z0-9_] as _."""
    match = re.fullmatch(r"(up|dn|dout)\[(\d+)\]", net)
    if match:
        return match.group(1) + match.group(2)
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def generate(verilog, cells, outputs, source="NETLIST.v"):
    """Cells without devices (tap, fill) are left out. An unconnected output gets a node of its own,
    while any other unconnected pin is an error."""
    ports, instances, aliases = parse(verilog)
    expected = set(SUPPLIES) | {re.sub(r"\[\d+\]", "", p) for p in PORTS}
    if set(ports) != expected:
        raise NetlistError(f"ports {sorted(ports)} are not {sorted(expected)}")
    for name in ("up", "dn", "dout"):
        width = 10 if name == "dout" else 9
        if ports[name] != width:
            raise NetlistError(f"{name} is {ports[name]} bits wide, not {width}")

    # aliases: a net joined to another by assign takes one node name (a port's, where there is one)
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    port_nets = set(SUPPLIES) | set(PORTS)
    for a, b in aliases:
        ra, rb = root(a), root(b)
        if ra in port_nets and rb in port_nets and ra != rb:
            raise NetlistError(f"assign joins two ports, {a} and {b}")
        if ra != rb:
            if ra in port_nets:
                parent[rb] = ra
            else:
                parent[ra] = rb

    nodes = {}

    def node(net):
        net = root(net)
        name = spice_node(net)
        if nodes.setdefault(name, net) != net:
            raise NetlistError(f"nets {nodes[name]} and {net} both become node {name}")
        return name

    lines, skipped, used = [], {}, set()
    for cell, name, pins in instances:
        if cell not in cells:
            raise NetlistError(f"{name}: cell {cell} is not in the kit's SPICE library")
        order, has_devices = cells[cell]
        if not has_devices:
            skipped[cell] = skipped.get(cell, 0) + 1
            continue
        extra = set(pins) - set(order)
        if extra:
            raise NetlistError(f"{name}: {cell} has no pins {sorted(extra)}")
        connections = []
        for pin in order:
            if pin in pins:
                connections.append(node(pins[pin]))
            elif pin in outputs.get(cell, ()):
                connections.append(node(f"nc_{name}_{pin}"))
            else:
                raise NetlistError(f"{name}: input {pin} of {cell} is not connected")
        instance = "x" + spice_node(name)
        if instance in used:
            raise NetlistError(f"instances named alike: {instance}")
        used.add(instance)
        lines.append(f"{instance} {' '.join(connections)} {cell}")

    port_nodes = [spice_node(p) for p in SUPPLIES + PORTS]
    for port in SUPPLIES + PORTS:
        node(port)
    header = [
        f"* generated by flow/gen_routed_spice.py from {source}: do not edit",
        f"* {SUBCKT}: the SAR logic (rtl/gavit_sar.sv) as the stock flow routed it, sky130_fd_sc_hd cells",
        "* by name (their transistors come from the kit's library); no wiring parasitics.",
        f"* {len(lines)} instances; left out, having no devices: "
        + (", ".join(f"{n} {c}" for c, n in sorted(skipped.items())) or "none"),
        f".subckt {SUBCKT} {' '.join(port_nodes)}",
    ]
    return "\n".join(header + lines + [f".ends {SUBCKT}", ""])


def main(argv):
    if len(argv) != 3:
        print("usage: python3 flow/gen_routed_spice.py NETLIST.v OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            verilog = handle.read()
        with open(KIT_SPICE) as handle:
            cells = kit_cells(handle.read())
        with open(KIT_LEF) as handle:
            outputs = kit_outputs(handle.read())
        text = generate(verilog, cells, outputs, source=argv[1])
    except (OSError, NetlistError) as error:
        print(f"flow/gen_routed_spice.py: {error}", file=sys.stderr)
        return 1
    with open(argv[2] + ".new", "w") as handle:
        handle.write(text)
    os.replace(argv[2] + ".new", argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
