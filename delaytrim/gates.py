"""A flat gate-level Verilog netlist as a SPICE subcircuit of kit cells."""

import re

from delaytrim.flow import FlowError, ports

POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}

# The kit's cell netlists give no junction areas, which ngspice then takes as
# zero, so each MOS gets those of a 0.29 um long diffusion. The copies are
# renamed, since sign-off puts the kit's own netlists back in place of any
# subcircuit that carries a kit cell's name.
DIFFUSION_UM = 0.29


def copy_name(cell, module):
    """sky130_fd_sc_hd__inv_1 copied for zcs_search is zcs_search__inv_1."""
    return f"{module}__{cell.rsplit('__', 1)[-1]}"


def node(name):
    """A SPICE node for a Verilog net or bit: CODE[2] becomes CODE_2."""
    name = name.lstrip("\\").strip()
    return re.sub(r"\W", "_", re.sub(r"\[(\d+)\]$", r"_\1", name))


def instances(text):
    """[(cell, instance, {pin: net or None})] of a flat netlist; assign statements are refused."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    body = re.search(r"\bmodule\s+\w+\s*\(.*?\);(.*)\bendmodule\b", text, re.S)
    if not body:
        raise FlowError("the netlist holds no module")
    found = []
    for statement in body[1].split(";"):
        statement = statement.strip()
        if not statement or re.match(r"(input|output|inout|wire)\b", statement):
            continue
        if statement.startswith("assign"):
            raise FlowError(f"assign statements are not read: {statement[:60]}")
        cell = re.fullmatch(r"(\w+)\s+(\\\S+|\w+)\s*\((.*)\)", statement, re.S)
        if not cell:
            raise FlowError(f"unread statement: {statement[:60]}")
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", cell[3]):
            if re.fullmatch(r"\d*'[bh][01xz]+", net):
                raise FlowError(f"constant {net} on {cell[2]}.{pin}")
            pins[pin] = net or None
        found.append((cell[1], cell[2], pins))
    if not found:
        raise FlowError("the netlist places no cells")
    return found


def kit_cells(text):
    """{cell: (pins, body lines)} of a SPICE library."""
    found = {}
    for name, pins, body in re.findall(r"(?ms)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text):
        found[name] = (pins.split(), body.rstrip("\n").split("\n"))
    return found


def _with_junctions(line):
    """A kit MOS line with ad, as, pd and ps added, in the kit's scaled um."""
    words = line.split()
    if len(words) < 6 or not re.search(r"__[pn]fet_|__special_nfet_", words[5]) or "ad=" in line:
        return line
    width = re.search(r"\bw=([\d.e+-]+)(u?)", line)
    if not width:
        raise FlowError(f"no width in {line}")
    um = float(width[1]) * (1e-6 if width[2] else 1)
    area, perimeter = um * DIFFUSION_UM, 2 * (um + DIFFUSION_UM)
    return f"{line} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def subcircuit(verilog, library, module, declared=None):
    """SPICE text: the cells that the netlist uses, then .subckt module.

    The subcircuit's ports are VDD, VSS and then those of declared (by default
    the netlist's own), bus bits from 0 up.
    """
    declared = declared or ports(verilog, module)
    order = ["VDD", "VSS"]
    for _, name, bits in declared:
        order += [node(name)] if bits is None else [node(f"{name}[{bit}]") for bit in bits]
    placed = instances(verilog)
    cells = kit_cells(library)

    lines, used, labels, spare = [], {}, set(), 0
    for cell, name, pins in placed:
        if cell not in cells:
            raise FlowError(f"no SPICE netlist for {cell}")
        kit_pins = cells[cell][0]
        unknown = set(pins) - set(kit_pins)
        if unknown:
            raise FlowError(f"{name} ({cell}) has pins {sorted(unknown)} that the kit's netlist lacks")
        nodes = []
        for pin in kit_pins:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif pins.get(pin):
                nodes.append(node(pins[pin]))
            else:
                spare += 1
                nodes.append(f"open_{spare}")
        label = f"X{node(name)}"
        if label in labels:
            raise FlowError(f"two instances become {label}")
        labels.add(label)
        lines.append(f"{label} {' '.join(nodes)} {copy_name(cell, module)}")
        used[cell] = cells[cell]

    text = [f"* {module} from the routed netlist, on copies of the kit's cells with junction areas"]
    for cell, (kit_pins, body) in sorted(used.items()):
        text += [f"* {cell}", f".subckt {copy_name(cell, module)} {' '.join(kit_pins)}",
                 *map(_with_junctions, body), ".ends", ""]
    text += [f".subckt {module} {' '.join(order)}", *lines, ".ends", ""]
    return "\n".join(text)
