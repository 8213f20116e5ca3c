import os
import re
import sys

SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
NODE = re.compile(r"[A-Za-z0-9_]+$")


class NetlistError(Exception):
    pass


# GATE NETLIST

def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def net_name(token, where):
    """A net reference of the gate netlist as a SPICE node: name, name[3] or an escaped \\name."""
    token = token.strip()
    if token.startswith("\\"):
        token = token[1:].strip()
    match = re.fullmatch(r"([A-Za-z_$][\w$.]*)(?:\s*\[\s*(\d+)\s*\])?", token)
    if not match:
        raise NetlistError(f"{where}: cannot read net '{token}'")
    base = re.sub(r"[^A-Za-z0-9_]", "_", match[1])
    return base if match[2] is None else f"{base}_{match[2]}_"


def parse_verilog(text):
    """Module name, ports in order, and instances (cell, name, {pin: net}) of a flat Yosys netlist
    written with -noattr -noexpr. assign statements join nets."""
    text = strip_comments(text)
    modules = re.findall(r"\bmodule\b(.*?)\bendmodule\b", text, flags=re.S)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    statements = [statement.strip() for statement in modules[0].split(";")]
    header = re.fullmatch(r"([A-Za-z_]\w*)\s*\(([^()]*)\)", statements[0], flags=re.S)
    if not header:
        raise NetlistError("cannot read the module header")
    module = header[1]
    ports = [port.strip() for port in header[2].split(",") if port.strip()]
    for port in ports:
        if not NODE.match(port):
            raise NetlistError(f"port '{port}' is not a plain name")

    directions = {}
    aliases = []
    instances = []
    for statement in statements[1:]:
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout"):
            rest = statement[len(keyword):].strip()
            if rest.startswith("["):
                raise NetlistError(f"port bus '{statement}' is not supported")
            for name in rest.split(","):
                directions[name.strip()] = keyword
        elif keyword == "wire":
            continue
        elif keyword == "assign":
            match = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement, flags=re.S)
            if not match:
                raise NetlistError(f"cannot read '{statement}'")
            aliases.append((net_name(match[1], statement), net_name(match[2], statement)))
        else:
            match = re.fullmatch(r"(\\?\S+)\s+(\\?\S+)\s*\((.*)\)", statement, flags=re.S)
            if not match:
                raise NetlistError(f"cannot read '{statement[:60]}'")
            cell, name, body = match[1].lstrip("\\"), match[2], match[3]
            pins = {}
            for pin, net in re.findall(r"\.\s*(\w+)\s*\(([^()]*)\)", body):
                if pin in pins:
                    raise NetlistError(f"{name}: pin {pin} connected twice")
                pins[pin] = net_name(net, f"{name}.{pin}") if net.strip() else None
            if not pins or re.sub(r"\.\s*\w+\s*\([^()]*\)|,|\s", "", body):
                raise NetlistError(f"{name}: connections must all be by name")
            instances.append((cell, net_name(name, statement), pins))
    missing = [port for port in ports if port not in directions]
    if missing:
        raise NetlistError(f"ports without a direction: {' '.join(missing)}")
    if not instances:
        raise NetlistError("the module holds no cell")
    return module, ports, join_nets(ports, aliases, instances)


def join_nets(ports, aliases, instances):
    """Instances with every net of an assign replaced by one name, a port's where there is one."""
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        first, second = root(left), root(right)
        if first == second:
            continue
        if first in ports and second in ports:
            raise NetlistError(f"ports {first} and {second} are one net; a SPICE port list cannot say so")
        if second in ports:
            first, second = second, first
        parent[second] = first
    return [(cell, name, {pin: None if net is None else root(net) for pin, net in pins.items()})
            for cell, name, pins in instances]


# KIT NETLIST

def read_kit(text):
    """Ports and body lines of each .subckt of the kit's SPICE file, as written there."""
    cells = {}
    lines = text.split("\n")
    index = 0
    while index < len(lines):
        if not re.match(r"(?i)\s*\.subckt\s", lines[index]):
            index += 1
            continue
        start = index
        words = lines[index].split()[1:]
        index += 1
        while index < len(lines) and lines[index].startswith("+"):
            words += lines[index][1:].split()
            index += 1
        while index < len(lines) and not re.match(r"(?i)\s*\.ends\b", lines[index]):
            if re.match(r"(?i)\s*\.subckt\s", lines[index]):
                raise NetlistError(f"kit line {index + 1}: .subckt inside {words[0]}")
            index += 1
        if index == len(lines):
            raise NetlistError(f"kit: {words[0]} has no .ends")
        ports = [word for word in words[1:] if "=" not in word]
        cells[words[0]] = {"ports": ports, "lines": lines[start:index + 1]}
        index += 1
    if not cells:
        raise NetlistError("kit: no .subckt found")
    return cells


def needed_cells(used, kit):
    """The cells used and every kit cell that their bodies instance, in kit order."""
    wanted = set()
    pending = list(used)
    while pending:
        cell = pending.pop()
        if cell in wanted:
            continue
        if cell not in kit:
            raise NetlistError(f"cell {cell} is not in the kit's SPICE")
        wanted.add(cell)
        for line in kit[cell]["lines"][1:]:
            fields = [field for field in line.split() if "=" not in field]
            if line[:1] in "xX" and fields and fields[-1] in kit:
                pending.append(fields[-1])
    return [cell for cell in kit if cell in wanted]


# SPICE

def instance_line(cell, name, pins, kit):
    if cell not in kit:
        raise NetlistError(f"{name}: cell {cell} is not in the kit's SPICE")
    ports = kit[cell]["ports"]
    extra = sorted(set(pins) - set(ports))
    if extra:
        raise NetlistError(f"{name}: {cell} has no port {' '.join(extra)}")
    nodes = []
    for port in ports:
        if port in SUPPLIES:
            if port in pins:
                raise NetlistError(f"{name}: supply {port} is connected in the gate netlist")
            nodes.append(SUPPLIES[port])
        elif port not in pins:
            raise NetlistError(f"{name}: port {port} of {cell} is missing")
        elif pins[port] is None:
            nodes.append(f"{name}_{port}_open")
        else:
            nodes.append(pins[port])
    for node in nodes:
        if not NODE.match(node):
            raise NetlistError(f"{name}: node {node} is not a plain name")
    return f"X{name} {' '.join(nodes)} {cell}"


def spice_netlist(verilog_text, kit_text, source="the gate netlist"):
    module, ports, instances = parse_verilog(verilog_text)
    kit = read_kit(kit_text)
    clash = sorted(set(ports) & set(SUPPLIES.values()))
    if clash:
        raise NetlistError(f"port {' '.join(clash)} clashes with a supply")
    lines = [f"* Generated by logic/spice_netlist.py from {source} and the kit's cell netlists; do not edit.",
             f".subckt {module} {' '.join(ports)} VDD VSS"]
    lines += [instance_line(cell, name, pins, kit) for cell, name, pins in instances]
    lines += [f".ends {module}", ""]
    for cell in needed_cells(sorted({cell for cell, _, _ in instances}), kit):
        lines += kit[cell]["lines"] + [""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: spice_netlist.py GATE_NETLIST.v KIT.spice OUT.spice", file=sys.stderr)
        return 2
    verilog, kit, out = argv
    try:
        for path in (verilog, kit):
            if not os.path.isfile(path):
                raise NetlistError(f"{path} missing")
        with open(verilog) as handle:
            verilog_text = handle.read()
        with open(kit) as handle:
            kit_text = handle.read()
        text = spice_netlist(verilog_text, kit_text, verilog)
    except NetlistError as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
