# ----------------------------------------------------------------------------
# capsum.py   Pair sums of extracted core capacitance
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from . import MeasurementError

# ----------------------------------------------------------------------------
# core nets and their pairing
# ----------------------------------------------------------------------------
PHASES = ("PH0", "PH90", "PH180", "PH270")
GROUND = "VSS"
PAIRS  = {"pair0": ("PH0", "PH180"), "pair90": ("PH90", "PH270")}

# Bus of each phase node's branch capacitor and of each bank net's units, and
# the phase node that each bank switch reaches
CAPACITOR_BUS = {"PH0": "NETP", "PH90": "NETP", "PH180": "NETN", "PH270": "NETN"}
BANK_BUS      = {"BK0": "NETP", "BK90": "NETP", "BK180": "NETN", "BK270": "NETN"}
BANK_NODE     = {"BK0": "PH0", "BK90": "PH90", "BK180": "PH180", "BK270": "PH270"}
OPPOSITE      = {"NETP": "NETN", "NETN": "NETP"}

# With BANDN low the bank switches are open and each bank net follows about
# 0.8 of the bus that its two units hang from. A phase node's coupling to the
# bank nets of the bus opposite its own capacitor is therefore paired like its
# coupling to that bus: PH0 and PH90 to BK180 and BK270, PH180 and PH270 to
# BK0 and BK90.
OPPOSITE_BANKS = {node: tuple(bank for bank, bus in BANK_BUS.items()
                              if bus == OPPOSITE[CAPACITOR_BUS[node]])
                  for node in PHASES}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?f?$",
                   re.IGNORECASE)


@dataclass
class CoreNetlist:
    path:         Path
    nets:         set
    capacitors:   list
    hierarchical: bool


# ----------------------------------------------------------------------------
# netlist reading
# ----------------------------------------------------------------------------

def parse_value(token, where):
    """SPICE number with an optional scale suffix and F, in farads."""
    match = VALUE.match(token)
    if not match:
        raise MeasurementError(f"{where}: cannot read capacitance '{token}'")
    number = float(match.group(1))
    if match.group(2):
        number *= SCALE[match.group(2).lower()]
    if number < 0:
        raise MeasurementError(f"{where}: negative capacitance '{token}'")
    return number


def _logical_lines(path):
    try:
        text = path.read_text(errors="strict")
    except FileNotFoundError as error:
        raise MeasurementError(f"{path}: netlist not found") from error
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read netlist ({error})") from error

    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def read_netlist(path, cell="core"):
    """Nets and two-terminal capacitors of one subcircuit of a SPICE netlist.

    Only C elements are kept. Kit devices (cap_cmim units, MOS, rppd) and
    cparasitic estimates are X instances and are left out.
    """
    path = Path(path)
    bodies = {}
    current = None
    for number, line in _logical_lines(path):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None or len(tokens) < 2:
                raise MeasurementError(f"{path}:{number}: nested or unnamed .subckt")
            current = tokens[1].lower()
            bodies[current] = {"ports": tokens[2:], "lines": []}
        elif keyword == ".ends":
            if current is None:
                raise MeasurementError(f"{path}:{number}: .ends with no .subckt")
            current = None
        elif current is not None:
            bodies[current]["lines"].append((number, tokens))
    if current is not None:
        raise MeasurementError(f"{path}: .subckt {current} has no .ends")
    if cell.lower() not in bodies:
        raise MeasurementError(f"{path}: no subcircuit {cell}")

    body = bodies[cell.lower()]
    nets = {port.upper() for port in body["ports"]}
    capacitors = []
    hierarchical = False
    for number, tokens in body["lines"]:
        where = f"{path}:{number}"
        kind = tokens[0][0].lower()
        if kind == "c":
            if len(tokens) != 4:
                raise MeasurementError(f"{where}: unparsed capacitor line '{' '.join(tokens)}'")
            value = tokens[3]
            if value.lower().startswith("c="):
                value = value[2:]
            a, b = tokens[1].upper(), tokens[2].upper()
            capacitors.append((a, b, parse_value(value, where)))
            nets.update((a, b))
        elif kind == "x":
            if len(tokens) < 3:
                raise MeasurementError(f"{where}: unparsed instance '{' '.join(tokens)}'")
            pins = [token for token in tokens[1:] if "=" not in token]
            model = pins.pop().lower()
            if model in bodies:
                hierarchical = True
            nets.update(pin.upper() for pin in pins)
        elif kind in "rlmdqv" or tokens[0].startswith("."):
            continue
        else:
            raise MeasurementError(f"{where}: unparsed line '{' '.join(tokens)}'")

    missing = [node for node in PHASES if node not in nets]
    if missing:
        raise MeasurementError(f"{path}: subcircuit {cell} has no net {', '.join(missing)}")
    return CoreNetlist(path=path, nets=nets, capacitors=capacitors, hierarchical=hierarchical)


# ----------------------------------------------------------------------------
# pair sums
# ----------------------------------------------------------------------------

def find_net(nets, name):
    """The net called NAME, or the one flattened name that ends in _NAME."""
    name = name.upper()
    if name in nets:
        return name
    found = sorted(net for net in nets if net.endswith("_" + name))
    if len(found) != 1:
        detail = "none" if not found else ", ".join(found)
        raise MeasurementError(f"net {name}: expected one match in the netlist, found {detail}")
    return found[0]


def coupling(capacitors, a, b):
    """Total capacitance between nets A and B, in either node order."""
    return sum(value for x, y, value in capacitors if {x, y} == {a, b} and a != b)


def node_total(capacitors, node):
    return sum(value for x, y, value in capacitors if node in (x, y) and x != y)


def _group_sums(capacitors, net, prefix, banks):
    def ground(node):
        return coupling(capacitors, net[node], net[GROUND])

    def bus(node):
        return coupling(capacitors, net[node], net[OPPOSITE[CAPACITOR_BUS[node]]])

    def bank(node):
        return sum(coupling(capacitors, net[node], net[other]) for other in OPPOSITE_BANKS[node])

    # A capacitor between the two nodes of a pair sees twice their swing and
    # loads that pair alone. It is counted once, from the pair's first node.
    def within(node):
        first, second = next(nodes for nodes in PAIRS.values() if node in nodes)
        return coupling(capacitors, net[first], net[second]) if node == first else 0.0

    terms = {"gnd": ground, "bus": bus}
    if banks:
        terms["bank"] = bank
    terms["within"] = within
    sums = {}
    for group, term in terms.items():
        for pair, nodes in PAIRS.items():
            sums[f"{prefix}{group}_{pair}_ff"] = 1e15 * sum(term(node) for node in nodes)
        sums[f"{prefix}{group}_diff_ff"] = (sums[f"{prefix}{group}_pair0_ff"]
                                            - sums[f"{prefix}{group}_pair90_ff"])
    return sums


def pair_sums(netlist):
    """Capacitance sums of both symbol pairs and each difference, in fF.

    Figures named cap_GROUP_* hold the high band, where the bank nets follow
    their bus. Those named cap_lo_GROUP_* hold the low band, where each bank
    switch ties its bank net to its phase node, so the two count as one node.
    A schematic (a core made of subcircuits) has no extracted capacitance, so
    every sum is 0 and schematic is True.
    """
    names = (*PHASES, GROUND, *OPPOSITE, *BANK_BUS)
    if netlist.hierarchical:
        net = {name: name for name in names}
        capacitors = []
    else:
        net = {name: find_net(netlist.nets, name) for name in names}
        capacitors = netlist.capacitors
        if not any(node_total(capacitors, net[node]) > 0 for node in PHASES):
            raise MeasurementError(f"{netlist.path}: no extracted capacitance on any phase net")

    tied = {net[bank]: net[node] for bank, node in BANK_NODE.items()}
    low = [(tied.get(a, a), tied.get(b, b), value) for a, b, value in capacitors]

    sums = _group_sums(capacitors, net, "cap_", banks=True)
    sums.update(_group_sums(low, net, "cap_lo_", banks=False))
    for node in PHASES:
        sums[f"cap_{node.lower()}_total_ff"] = 1e15 * node_total(capacitors, net[node])
    return sums, netlist.hierarchical
