"""Supply probes on the slice's instances, and the energy of each block from each supply."""
import re
from dataclasses import dataclass

from meas.energy import energy as window_energy

SUPPLIES = ("vdd", "vddq")

# Sides of the slice for the energy table. The DQS write path and the strobe receive path
# are counted in full here and shared over a byte in the datasheet.
SIDES = {
    "dq": ["xser", "xmain", "xtap", "xpdq", "xtdq", "xedq", "xrx", "xsa0", "xsa1", "xsa2", "xsa3", "xdes"],
    "dqs": ["xstrt", "xstrc", "xpst", "xtst", "xest", "xpsc", "xtsc", "xesc", "xbias", "xdqs", "xdl", "xdiv"],
    "shared": ["xck0", "xck90", "xck180", "xck270", "xrep", "xvref", "xzq"],
}

TOKEN = re.compile(r"\S+")


class ProbeError(ValueError):
    pass


@dataclass(frozen=True)
class Probe:
    source: str      # the 0 V source, inside the subcircuit
    instance: str
    cell: str
    supply: str      # the parent's supply net that feeds the port

    def current(self, path):
        """ngspice's vector for the current into the block, for the subcircuit instance path."""
        return f"i(v.{path}.{self.source})"


def logical_lines(lines):
    """Groups of physical line numbers, one group per statement with its '+' continuations."""
    groups = []
    for number, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not groups or lines[groups[-1][0]].lstrip().startswith("*"):
                raise ProbeError(f"line {number + 1}: a continuation with nothing to continue")
            groups[-1].append(number)
        elif stripped:
            groups.append([number])
    return groups


def statement_tokens(lines, group):
    """(line, start, stop, word) of every token of a statement, without the '+' marks and
    inline comments."""
    tokens = []
    for position, number in enumerate(group):
        first = True
        for match in TOKEN.finditer(lines[number]):
            word, start = match.group(), match.start()
            if word[0] in "$;":
                break
            if position and first:
                first = False
                word, start = word[1:], start + 1
                if not word:
                    continue
            first = False
            tokens.append((number, start, match.end(), word))
    return tokens


def subckt_ports(text):
    """Port names of every .subckt in text, by lower-case cell name."""
    lines = text.splitlines()
    ports = {}
    for group in logical_lines(lines):
        words = [token[3] for token in statement_tokens(lines, group)]
        if words[0].lower() != ".subckt":
            continue
        names = [word for word in words[1:] if "=" not in word]
        if not names:
            raise ProbeError(f"line {group[0] + 1}: a .subckt line without a name")
        cell = names[0].lower()
        if cell in ports:
            raise ProbeError(f"line {group[0] + 1}: .subckt {cell} is defined twice")
        ports[cell] = [name.lower() for name in names[1:]]
    return ports


def probe_supplies(text, library, subckt="slice"):
    """A copy of text in which the vdd and vddq ports of every instance in subckt are fed from
    the parent's supply through a 0 V source of their own, and the probes in instance order.

    library holds the .subckt lines of the instanced cells. A port counts as a supply when the
    cell names it vdd or vddq, so a data input tied to vdd stays on the common net, as do
    elements other than instances. The probe nets are the supply itself through 0 V, so they
    get no wire capacitance."""
    subckt = subckt.lower()
    cells = subckt_ports(library)
    lines = text.splitlines()
    groups = logical_lines(lines)

    # the parent's subcircuit
    opened = [index for index, group in enumerate(groups)
              if lines[group[0]].split()[0].lower() == ".subckt"]
    parent = None
    for index in opened:
        words = [token[3] for token in statement_tokens(lines, groups[index])]
        if len(words) > 1 and words[1].lower() == subckt:
            if parent is not None:
                raise ProbeError(f".subckt {subckt} appears twice")
            parent = index
    if parent is None:
        raise ProbeError(f"no .subckt {subckt} line")
    parent_ports = [token[3].lower() for token in statement_tokens(lines, groups[parent])][2:]
    supplies = [name for name in SUPPLIES if name in parent_ports]
    if "vdd" not in supplies:
        raise ProbeError(f".subckt {subckt} has no vdd port")
    body = []
    for index in range(parent + 1, len(groups)):
        first = lines[groups[index][0]].split()[0].lower()
        if first == ".ends":
            break
        if first == ".subckt":
            raise ProbeError(f"line {groups[index][0] + 1}: .subckt inside {subckt}")
        body.append(groups[index])
    else:
        raise ProbeError(f".subckt {subckt} has no .ends")
    ends = groups[parent + len(body) + 1][0]

    # nets already in use, so that no probe net lands on one
    nets = set(parent_ports)
    for group in body:
        words = [token[3].lower() for token in statement_tokens(lines, group)]
        if words[0][0] in "*.":
            continue
        nets.update(word for word in words[1:] if "=" not in word)

    probes = []
    edits = []
    for group in body:
        tokens = statement_tokens(lines, group)
        if not tokens or tokens[0][3].startswith("*") or tokens[0][3].startswith("."):
            continue
        if tokens[0][3][0].lower() != "x":
            continue
        instance = tokens[0][3]
        words = [token for token in tokens[1:] if "=" not in token[3]]
        if len(words) < 2:
            raise ProbeError(f"line {group[0] + 1}: instance {instance} has no nodes")
        cell = words[-1][3].lower()
        nodes = words[:-1]
        if cell not in cells:
            raise ProbeError(f"line {group[0] + 1}: no .subckt {cell} for {instance}")
        if len(nodes) != len(cells[cell]):
            raise ProbeError(f"line {group[0] + 1}: {instance} has {len(nodes)} nodes, {cell} has "
                             f"{len(cells[cell])} ports")
        found = 0
        for port, node in zip(cells[cell], nodes):
            if port not in SUPPLIES:
                continue
            supply = node[3].lower()
            if supply not in supplies:
                raise ProbeError(f"line {group[0] + 1}: {instance} port {port} is on {node[3]}, "
                                 f"not on a supply of {subckt}")
            net = f"{supply}_{instance.lower()}"
            source = f"vprobe_{supply}_{instance.lower()}"
            if net in nets or source in (probe.source for probe in probes):
                raise ProbeError(f"probe net {net} is already in use")
            nets.add(net)
            edits.append((node[0], node[1], node[2], net))
            probes.append(Probe(source, instance.lower(), cell, supply))
            found += 1
        if not found:
            raise ProbeError(f"line {group[0] + 1}: {instance} ({cell}) has no vdd or vddq port")

    # rewire from the right so that earlier spans on a line stay valid
    for number, start, stop, net in sorted(edits, reverse=True):
        lines[number] = lines[number][:start] + net + lines[number][stop:]
    sources = ["", "* supply probes, 0 V each"]
    sources += [f"{probe.source} {probe.supply} {probe.supply}_{probe.instance} 0" for probe in probes]
    lines[ends:ends] = sources
    return "\n".join(lines) + "\n", probes


def slice_groups(probes):
    """Probe lists by block kind (the cell) and by side of the slice (dq, dqs, shared).

    Every instance must sit on exactly one side, so that a renamed or added block is noticed."""
    instances = {probe.instance for probe in probes}
    placed = [name for names in SIDES.values() for name in names]
    missing = sorted(instances - set(placed))
    stale = sorted(set(placed) - instances)
    twice = sorted({name for name in placed if placed.count(name) > 1})
    if missing or stale or twice:
        raise ProbeError(f"sides do not match the slice (not placed: {missing}, not found: {stale}, "
                         f"on two sides: {twice})")
    groups = {}
    for probe in probes:
        groups.setdefault(probe.cell, []).append(probe)
    for side, names in SIDES.items():
        groups[side] = [probe for probe in probes if probe.instance in names]
    return groups


def block_energy(data, probes, levels, windows, path="xs", groups=None):
    """Energy in pJ of each group from each supply over each window, named
    energy_WINDOW_SUPPLY_GROUP_pj.

    data maps vector names (time, and probe.current(path) of every probe) to arrays; levels
    maps a supply net to its voltage; windows maps a name to (start, stop) in seconds."""
    groups = groups if groups is not None else slice_groups(probes)
    if "time" not in data:
        raise ProbeError("no time vector")
    t = data["time"]
    figures = {}
    for window, (start, stop) in windows.items():
        joules = {}
        for probe in probes:
            vector = probe.current(path)
            if vector not in data:
                raise ProbeError(f"no vector {vector}")
            if probe.supply not in levels:
                raise ProbeError(f"no level for supply {probe.supply}")
            voltage = [levels[probe.supply]] * len(t)
            joules[probe] = window_energy(t, data[vector], voltage, start, stop)
        for group, members in groups.items():
            for supply in SUPPLIES:
                chosen = [probe for probe in members if probe.supply == supply]
                if chosen:
                    figures[f"energy_{window}_{supply}_{group}_pj"] = sum(joules[probe] for probe in chosen) * 1e12
    return figures
