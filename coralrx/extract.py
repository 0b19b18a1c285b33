import argparse
import heapq
import itertools
import re
import sys
from collections import defaultdict
from pathlib import Path

PIECE = re.compile(r"\.([nt]\d+)$")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE = re.compile(r"^([-+0-9.eE]+)(meg|[afpnumkg])?$", re.IGNORECASE)
GROUND = "vss"
STAR_LIMIT = 6  # a node with more links than this stays, to keep the fill-in small


class ExtractError(Exception):
    pass


def number(text):
    match = VALUE.match(text)
    if not match:
        raise ExtractError(f"cannot read the value {text!r}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def net_of(node):
    return PIECE.sub("", node.rstrip("#"))


def statements(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_magic(path):
    """Ports, devices (nodes, model, parameters), resistors and capacitors of one Magic netlist."""
    ports, devices, resistors, capacitors = [], [], [], []
    for line in statements(path):
        words = line.split()
        kind = words[0][0].upper()
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif kind == "X":
            model = next((n for n, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise ExtractError(f"no kit device in '{line[:80]}'")
            devices.append((words[1:model], words[model], words[model + 1:]))
        elif kind == "R":
            resistors.append((words[1], words[2], number(words[3])))
        elif kind == "C":
            capacitors.append((words[1], words[2], number(words[3])))
        elif not words[0].startswith("."):
            raise ExtractError(f"unexpected element '{line[:80]}'")
    return ports, devices, resistors, capacitors


def grounded(nodes, model):
    """The body on the ground port itself.

    Magic ties each body to some piece of the tap rings, since it has no substrate
    resistance, and those rings would otherwise hold most of the resistors.
    """
    body = {"nfet": 3, "pfet": 3, "res_": 2}.get(model.split("__")[-1][:4])
    if body is None or body >= len(nodes) or net_of(nodes[body]) != GROUND:
        return nodes
    return [*nodes[:body], GROUND, *nodes[body + 1:]]


def schematic_ports(path, cell):
    for line in statements(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ExtractError(f"{path} has no .subckt {cell}")


def family(model):
    return re.sub(r"_\d+p\d+$", "", model.split("__", 1)[-1])


ROLES = {"nfet_01v8": ("sd", "g", "sd", "b"), "pfet_01v8": ("sd", "g", "sd", "b"),
         "res_high_po": ("end", "end", "b"), "cap_mim_m3_1": ("end", "end")}


def schematic_devices(path, cell):
    """Flat devices of a schematic cell, as (nets, model), with x1/n written x1_n."""
    path = Path(path)
    parts, pending, name = {}, [path], None
    while pending:
        for line in statements(pending.pop()):
            words = line.split()
            if words[0].lower() == ".include":
                pending.append(path.parent / words[1].strip("'\""))
            elif words[0].lower() == ".subckt":
                name = words[1]
                parts[name] = (words[2:], [])
            elif words[0].lower() == ".ends":
                name = None
            elif name and not words[0].startswith("."):
                nets = [word for word in words[1:] if "=" not in word]
                parts[name][1].append((words[0], nets[:-1], nets[-1]))
    if cell not in parts:
        raise ExtractError(f"{path} has no .subckt {cell}")

    def flat(part, nets, prefix):
        ports, elements = parts[part]
        local = dict(zip(ports, nets))
        for instance, nodes, model in elements:
            mapped = [local.get(node, prefix + node) for node in nodes]
            if model in parts:
                yield from flat(model, mapped, f"{prefix}{instance.lower()}_")
            else:
                yield mapped, model

    return list(flat(cell, parts[cell][0], ""))


def signatures(devices, names):
    """{net: what its devices join it to}, in terms of the nets already named."""
    found = defaultdict(set)
    for nets, model in devices:
        kind = family(model)
        roles = ROLES.get(kind, tuple(f"t{n}" for n in range(len(nets))))
        for n, net in enumerate(nets):
            others = frozenset((roles[m], names.get(other, "?")) for m, other in enumerate(nets) if m != n)
            found[net].add((kind, roles[n], others))
    return {net: frozenset(entries) for net, entries in found.items()}


def schematic_names(drawn, wanted, ports):
    """{Magic's net: the schematic's name}, for nets that no label names, by what the devices join."""
    names = {port: port for port in ports}
    for _ in range(len(wanted)):
        found = signatures(drawn, names)
        target = signatures(wanted, {name: name for name in names.values()})
        drawn_by = defaultdict(list)
        for net, signature in found.items():
            if net not in names:
                drawn_by[signature].append(net)
        wanted_by = defaultdict(list)
        for net, signature in target.items():
            if net not in names.values():
                wanted_by[signature].append(net)
        more = {nets[0]: wanted_by[signature][0] for signature, nets in drawn_by.items()
                if len(nets) == 1 and len(wanted_by.get(signature, [])) == 1}
        if not more:
            break
        names.update(more)
    # INTERCHANGEABLE NETS
    # Nets that the devices join alike (the two plates of equal branches, say) can't be told
    # apart without sizes. They keep Magic's names, which no bench probes, as long as the
    # drawn cell holds as many such nets as the schematic.
    left = sorted({net for nets, _ in wanted for net in nets} - set(names.values()))
    found = signatures(drawn, names)
    target = signatures(wanted, {name: name for name in names.values()})
    unnamed = [net for net in found if net not in names]
    unmatched = [net for net in left
                 if sum(found[other] == target[net] for other in unnamed)
                 != sum(target[other] == target[net] for other in left)]
    if unmatched:
        raise ExtractError(f"no drawn net matches the schematic's {' '.join(unmatched)}")
    if left:
        print(f"note: nets joined alike keep Magic's names: {' '.join(left)}", file=sys.stderr)
    return {net: name for net, name in names.items() if net != name}


class Network:
    """Wire resistance of every net, merged within a tolerance and reduced between kept nodes."""

    def __init__(self, resistors, kept, weights):
        self.parent = {}
        self.span = {}
        self.resistors = resistors
        self.kept = set(kept)
        self.weights = defaultdict(float)
        for node, farads in weights.items():
            self.weights[node] += farads
        self.links = defaultdict(dict)
        self.gone = set()

    def find(self, node):
        root = node
        while self.parent.get(root, root) != root:
            root = self.parent[root]
        while node != root:
            self.parent[node], node = root, self.parent[node]
        return root

    def merge(self, tolerance):
        """Join the nodes that lie within tolerance(net) ohms of each other along the wire.

        A group grows only while its whole span stays under the tolerance, so a long bar of
        short segments keeps its resistance instead of collapsing into one node.
        """
        for a, b, ohms in sorted(self.resistors, key=lambda item: (item[2], item[0], item[1])):
            first, second = self.find(a), self.find(b)
            if first == second:
                continue
            span = self.span.get(first, 0.0) + ohms + self.span.get(second, 0.0)
            if span > tolerance(net_of(a)):
                continue
            if (second == net_of(second), second) > (first == net_of(first), first):
                first, second = second, first
            self.parent[second] = first
            self.span[first] = span

        self.kept = {self.find(node) for node in self.kept}
        weights = defaultdict(float)
        for node, farads in self.weights.items():
            weights[self.find(node)] += farads
        self.weights = weights
        for a, b, ohms in self.resistors:
            first, second = self.find(a), self.find(b)
            if first != second:
                siemens = 1.0 / max(ohms, 1e-6)
                self.links[first][second] = self.links[first].get(second, 0.0) + siemens
                self.links[second][first] = self.links[first][second]

    def eliminate(self):
        """Remove the nodes that hold no device terminal or port, exactly (star to mesh)."""
        queue = [(len(around), node) for node, around in self.links.items() if node not in self.kept]
        heapq.heapify(queue)
        while queue:
            degree, node = heapq.heappop(queue)
            if node in self.gone or len(self.links[node]) != degree or degree > STAR_LIMIT:
                continue
            around = self.links.pop(node)
            self.gone.add(node)
            total = sum(around.values())
            for other, siemens in around.items():
                del self.links[other][node]
                self.weights[other] += self.weights.get(node, 0.0) * siemens / total
            self.weights.pop(node, None)
            for (a, ga), (b, gb) in itertools.combinations(sorted(around.items()), 2):
                self.links[a][b] = self.links[a].get(b, 0.0) + ga * gb / total
                self.links[b][a] = self.links[a][b]
            for other in around:
                if other not in self.kept:
                    heapq.heappush(queue, (len(self.links[other]), other))

    def node(self, node):
        return self.find(node)

    def wires(self):
        return sorted((a, b, 1.0 / siemens) for a, around in self.links.items()
                      for b, siemens in around.items() if a < b and siemens > 1e-12)


def placed(network, nodes, nets):
    """{net: [(node, share)]}: where each net's capacitance goes, by Magic's own spread of it."""
    pieces = defaultdict(set)
    for node in nodes:
        root = network.node(node)
        if root not in network.gone:
            pieces[net_of(root)].add(root)
    spread = {}
    for net in nets:
        found = sorted(pieces.get(net, {net}))
        total = sum(network.weights.get(node, 0.0) for node in found)
        if total > 0:
            spread[net] = [(node, network.weights.get(node, 0.0) / total) for node in found
                           if network.weights.get(node, 0.0) > 0]
        else:
            spread[net] = [(net if net in found else found[0], 1.0)]
    return spread


def output_names(nodes, uses, names):
    """{node: name written}: one piece of each net bears the net's own name, the others NET__tN."""
    by_net = defaultdict(list)
    for node in nodes:
        by_net[net_of(node)].append(node)
    written = {}
    for net, pieces in by_net.items():
        name = names.get(net, net)
        bare = net if net in pieces else max(sorted(pieces), key=lambda node: uses[node])
        for node in pieces:
            piece = PIECE.search(node.rstrip("#"))
            written[node] = name if node == bare or not piece else f"{name}__{piece[1]}"
    return written


def extract(capacitance, resistance, schematic, cell, tolerance, ground_tolerance):
    """The netlist text, its resistor count and its capacitance in farads."""
    ports, devices, resistors, magic_caps = read_magic(resistance)
    order = schematic_ports(schematic, cell)
    if sorted(ports) != sorted(order):
        raise ExtractError(f"Magic's ports {' '.join(ports)} are not the schematic's {' '.join(order)}")
    _, _, _, capacitors = read_magic(capacitance)
    devices = [(grounded(nodes, model), model, parameters) for nodes, model, parameters in devices]
    drawn = [([net_of(node) for node in nodes], model) for nodes, model, _ in devices]
    names = schematic_names(drawn, schematic_devices(schematic, cell), ports)

    # MERGE AND REDUCE
    terminals = {node for nodes, _, _ in devices for node in nodes} | set(ports)
    weights = defaultdict(float)
    for a, b, farads in magic_caps:
        for node in (a, b):
            if net_of(node) != GROUND:
                weights[node] += farads
    network = Network(resistors, terminals, weights)
    network.merge(lambda net: ground_tolerance if net == GROUND else tolerance)
    network.eliminate()

    # CAPACITANCE
    # Magic's capacitors of the first extraction, spread over each net's pieces as extresist
    # spreads its own. extresist's values count coupling twice, once of them to the substrate.
    seen = terminals | {node for a, b, _ in resistors for node in (a, b)}
    nets = {net_of(node) for pair in capacitors for node in pair[:2]}
    spread = placed(network, seen, nets)
    ground = network.node(GROUND)
    lumped = defaultdict(float)
    for a, b, farads in capacitors:
        first, second = sorted((net_of(a), net_of(b)), key=lambda net: net == GROUND)
        if first == second or farads <= 0:
            continue
        if second == GROUND:
            for node, share in spread[first]:
                lumped[tuple(sorted((node, ground)))] += farads * share
        else:
            heaviest = [max(spread[net], key=lambda item: item[1])[0] for net in (first, second)]
            lumped[tuple(sorted(heaviest))] += farads

    # NETLIST
    wires = network.wires()
    kept = [[network.node(node) for node in nodes] for nodes, _, _ in devices]
    uses = defaultdict(int)
    for nodes in kept:
        for node in nodes:
            uses[node] += 1
    everything = {node for nodes in kept for node in nodes} | {node for a, b, _ in wires for node in (a, b)}
    everything |= {node for pair in lumped for node in pair} | set(ports)
    written = output_names(everything, uses, names)
    lines = [f"* {cell}, extracted by Magic with wire resistance merged within {tolerance:g} Ohm"
             f" ({ground_tolerance:g} Ohm on {GROUND})",
             f".subckt {cell} {' '.join(order)}"]
    for n, ((_, model, parameters), nodes) in enumerate(zip(devices, kept)):
        lines.append(" ".join([f"X{n}", *(written[node] for node in nodes), model, *parameters]))
    lines += [f"Rw{n} {written[a]} {written[b]} {ohms:.6g}" for n, (a, b, ohms) in enumerate(wires)]
    lines += [f"Cw{n} {written[a]} {written[b]} {farads:.6g}"
              for n, ((a, b), farads) in enumerate(sorted(lumped.items())) if farads > 1e-21]
    lines += [f".ends {cell}", ""]
    return "\n".join(lines), len(wires), sum(lumped.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge Magic's wire resistance of a flat cell to a tolerance")
    parser.add_argument("--capacitance", required=True, help="Magic's netlist without resistance")
    parser.add_argument("--resistance", required=True, help="Magic's netlist with extresist's full network")
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--tolerance", type=float, required=True, help="ohms")
    parser.add_argument("--ground-tolerance", type=float, help=f"ohms on {GROUND} (default: --tolerance)")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    ground_tolerance = args.tolerance if args.ground_tolerance is None else args.ground_tolerance
    try:
        text, count, farads = extract(args.capacitance, args.resistance, args.schematic, args.cell,
                                      args.tolerance, ground_tolerance)
    except ExtractError as error:
        print(f"Error: {error}")
        return 1
    Path(args.out).write_text(text)
    print(f"{args.out}: {count} resistors, {farads * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
