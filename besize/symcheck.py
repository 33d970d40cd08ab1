from collections import Counter
from dataclasses import dataclass, field
from itertools import product

from .netlist import read

OUTPUTS = ("Y", "Y_N")
NETWORKS = {"Y": "PDN-1", "Y_N": "PDN-2"}
CONTROLS = {"Y", "Y_N", "PC1", "PC3", "DIS", "VNW", "VSS"}


@dataclass(frozen=True)
class Element:
    """Data-gated nMOS devices in parallel between two nodes, one step of a path."""

    gate: str
    ends: frozenset
    devices: tuple

    def beyond(self, node):
        (other,) = self.ends - {node}
        return other


@dataclass(frozen=True)
class Path:
    output: str
    elements: tuple  # from the output down
    inner: tuple  # nodes between the output and the footer

    @property
    def gates(self):
        return tuple(element.gate for element in self.elements)

    @property
    def depth(self):
        return len(self.elements)

    def pattern(self, values):
        return "-".join("on" if values[gate] else "off" for gate in self.gates)

    def __str__(self):
        return "(" + ", ".join(self.gates) + ")"


@dataclass
class Vector:
    label: str
    counts: dict
    tied: int | None  # None when not exactly one network conducts

    def __str__(self):
        counts = "  ".join(f"{name} {count}" for name, count in self.counts.items())
        tied = "-" if self.tied is None else self.tied
        return f"{self.label}  {counts}  tied {tied}"


@dataclass
class Report:
    cell: str
    source: str
    footer: str | None = None
    ports: frozenset = frozenset()  # no path passes through a port
    networks: dict = field(default_factory=dict)
    vectors: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    @property
    def symmetric(self):
        return not self.failures

    def vector(self, label):
        return next(vector for vector in self.vectors if vector.label == label)

    def lines(self):
        title = f"symcheck {self.cell} ({self.source})"
        lines = [title]
        for output, paths in self.networks.items():
            listed = "  ".join(str(path) for path in paths) or "no path"
            lines.append(f"  {NETWORKS[output]} under {output}:".ljust(20) + listed)
        lines += [f"  {vector}" for vector in self.vectors]
        if self.symmetric:
            lines.append(f"{title}: symmetric")
        lines += [f"{title}: {failure}" for failure in self.failures]
        return lines


def check_file(path, cell):
    return check(read(path, cell), path)


def check(subckt, source):
    report = Report(subckt.name, str(source))
    ports = [port.upper() for port in subckt.ports]

    # SPICE ignores case. Internal nets keep their own spelling for the report.
    known = set(ports) | CONTROLS

    def net(name):
        return name.upper() if name.upper() in known else name

    nmos = [(device.name, net(device.drain), net(device.gate), net(device.source))
            for device in subckt.devices.values() if device.kind == "nmos"]

    # FOOTER AND OUTPUTS
    footers = set()
    for _, drain, gate, source_net in nmos:
        if gate == "PC3":
            footers |= {drain, source_net} - {"VSS"}
    if not footers:
        report.failures.append("missing footer: no nMOS gated by PC3")
    elif len(footers) > 1:
        report.failures.append(f"no single footer: the PC3 devices reach {', '.join(sorted(footers))} besides VSS")
    for output in OUTPUTS:
        if output not in ports:
            report.failures.append(f"missing output {output}: not a port")
    if report.failures:
        return report
    (footer,) = footers
    report.footer = footer
    report.ports = frozenset(known - {footer})

    # DATA INPUTS
    inputs = [port for port in ports if port not in CONTROLS]
    if not inputs:
        report.failures.append("no data inputs")
        return report
    for name in inputs:
        partner = name.removesuffix("_N") if name.endswith("_N") else name + "_N"
        if partner not in inputs:
            report.failures.append(f"input {name} has no complement {partner}")

    # PATHS
    elements = merged_elements(nmos, inputs)
    for output in OUTPUTS:
        report.networks[output] = paths_from(output, footer, report.ports, elements)
    paths = [path for output in OUTPUTS for path in report.networks[output]]
    structure_failures(report, elements, paths, inputs)

    # RULE 1
    counts = {output: len(report.networks[output]) for output in OUTPUTS}
    if counts["Y"] != counts["Y_N"]:
        report.failures.append(f"rule 1 fails: PDN-1 under Y holds {counts['Y']} paths, PDN-2 under Y_N {counts['Y_N']}")
    depths = sorted({path.depth for path in paths})
    if len(depths) > 1:
        report.failures.append(f"rule 1 fails: paths of depth {' and '.join(map(str, depths))}")

    # VECTORS
    bases = sorted({name.removesuffix("_N") for name in inputs})
    for bits in product((0, 1), repeat=len(bases)):
        values = {}
        for base, bit in zip(bases, bits):
            values[base] = bool(bit)
            values[base + "_N"] = not bit
        label = "".join(bases) + "=" + "".join(map(str, bits))
        report.vectors.append(evaluate(report, label, values, depths, elements))

    # RULE 2
    for vector in report.vectors:
        unequal = []
        for depth in depths:
            names = pattern_names(depth)
            if len({vector.counts[name] for name in names}) > 1:
                unequal.append(", ".join(f"{name} {vector.counts[name]}" for name in names))
        if unequal:
            report.failures.append(f"rule 2 fails at {vector.label}: patterns unequal ({'; '.join(unequal)})")

    # RULE 3
    tied = {}
    for vector in report.vectors:
        if vector.tied is not None:
            tied.setdefault(vector.tied, []).append(vector.label)
    if len(tied) > 1:
        listed = "; ".join(f"{count} at {', '.join(labels)}" for count, labels in sorted(tied.items()))
        report.failures.append(f"rule 3 fails: the rising output ties unequal inner node counts: {listed}")
    return report


def merged_elements(nmos, inputs):
    """Magic splits a two-finger device into two devices with one gate between the same
    two nodes. Such devices are one step of a path, so they are merged here."""
    groups = {}
    for name, drain, gate, source_net in nmos:
        if gate in inputs and drain != source_net:
            groups.setdefault((gate, frozenset((drain, source_net))), []).append(name)
    elements = [Element(gate, ends, tuple(names)) for (gate, ends), names in groups.items()]
    return sorted(elements, key=lambda element: (element.gate, sorted(element.ends)))


def paths_from(output, footer, ports, elements):
    found = []

    def walk(node, steps, inner):
        for element in elements:
            if node not in element.ends:
                continue
            other = element.beyond(node)
            if other == footer:
                found.append(Path(output, steps + (element,), inner))
            elif other not in ports and other not in inner:
                walk(other, steps + (element,), inner + (other,))

    walk(output, (), ())
    return sorted(found, key=lambda path: (path.gates, path.inner))


def structure_failures(report, elements, paths, inputs):
    footer = report.footer

    # MISSING PATHS
    for output in OUTPUTS:
        if not report.networks[output]:
            report.failures.append(f"missing output {output}: no path from {output} to {footer}")

    # DEPTH
    depths = Counter(path.depth for path in paths)
    if len(depths) > 1:
        common = max(depths, key=lambda depth: (depths[depth], depth))
        for path in paths:
            if path.depth != common:
                report.failures.append(f"path {path} under {path.output} has depth {path.depth}, "
                                       f"the others {common}")

    # FLOATING NODES
    on_paths = {node for path in paths for node in path.inner}
    touched = {node for element in elements for node in element.ends}
    floating = sorted(touched - on_paths - report.ports - {footer})
    for node in floating:
        devices = sorted(name for element in elements if node in element.ends for name in element.devices)
        report.failures.append(f"floating inner node {node}: on no path from Y or Y_N to {footer} "
                               f"(devices {', '.join(devices)})")

    # UNUSED DEVICES
    used = {element for path in paths for element in path.elements}
    for element in elements:
        if element not in used and not element.ends & set(floating):
            ends = " and ".join(sorted(element.ends))
            report.failures.append(f"data devices {', '.join(element.devices)} (gate {element.gate}) "
                                   f"between {ends} lie on no path to {footer}")

    # UNREAD INPUTS
    read_inputs = {gate for path in paths for gate in path.gates}
    for name in inputs:
        if name not in read_inputs:
            report.failures.append(f"input {name} is read by no path")


def pattern_names(depth):
    return ["-".join(states) for states in product(("on", "off"), repeat=depth)]


def evaluate(report, label, values, depths, elements):
    counts = {name: 0 for depth in depths for name in pattern_names(depth)}
    for output in OUTPUTS:
        for path in report.networks[output]:
            counts[path.pattern(values)] += 1

    conducting = [output for output in OUTPUTS
                  if any(all(values[gate] for gate in path.gates) for path in report.networks[output])]
    if len(conducting) == 0:
        report.failures.append(f"{label}: neither network conducts")
        return Vector(label, counts, None)
    if len(conducting) == 2:
        report.failures.append(f"{label}: both networks conduct")
        return Vector(label, counts, None)
    (falling,) = conducting
    rising = "Y" if falling == "Y_N" else "Y_N"
    return Vector(label, counts, len(tied_nodes(rising, report, elements, values)))


def tied_nodes(output, report, elements, values):
    """Inner nodes that follow the rising output through on data devices. They keep that
    charge until DIS dumps it, so their count must not depend on the vector."""
    reached = set()
    stack = [output]
    while stack:
        node = stack.pop()
        for element in elements:
            if node not in element.ends or not values[element.gate]:
                continue
            other = element.beyond(node)
            if other in report.ports or other == report.footer or other in reached:
                continue
            reached.add(other)
            stack.append(other)
    return reached
