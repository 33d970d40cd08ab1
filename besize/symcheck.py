from collections import Counter
from dataclasses import dataclass, field
from itertools import product
from math import isclose
from typing import NamedTuple

from .netlist import read

OUTPUTS = ("Y", "Y_N")
NETWORKS = {"Y": "PDN-1", "Y_N": "PDN-2"}
CONTROLS = {"Y", "Y_N", "PC1", "PC3", "DIS", "VNW", "VSS"}
LATCH = {"M1": ("Y_N", frozenset(("Y", "PC1"))), "M2": ("Y", frozenset(("Y_N", "PC1")))}

# Sizes are compared to a relative 1e-3. That still tells one 0.005 um grid step apart
# below 5 um and absorbs the float noise of summed fingers.
TOLERANCE = 1e-3


class Device(NamedTuple):
    name: str
    drain: str
    gate: str
    source: str
    w: float  # um
    l: float  # um


@dataclass(frozen=True)
class Element:
    """Devices of one kind and one gate in parallel between two nodes, taken as the fingers
    of one device. For data gates it is one step of a path."""

    gate: str
    ends: frozenset
    devices: tuple
    sizes: tuple  # (w, l) of each device, um

    def beyond(self, node):
        (other,) = self.ends - {node}
        return other

    @property
    def w(self):
        return round(sum(w for w, _ in self.sizes), 4)

    @property
    def l(self):
        return max(l for _, l in self.sizes)

    def size(self):
        return f"w={self.w:g}u l={self.l:g}u"

    def __str__(self):
        return f"{'+'.join(self.devices)} {self.size()}"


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

    def terminals(kind):
        return [Device(device.name, net(device.drain), net(device.gate), net(device.source), device.w, device.l)
                for device in subckt.devices.values() if device.kind == kind]

    nmos = terminals("nmos")
    pmos = terminals("pmos")

    # FOOTER AND OUTPUTS
    footers = set()
    for device in nmos:
        if device.gate == "PC3":
            footers |= {device.drain, device.source} - {"VSS"}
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

    # RULE 4
    report.failures += device_failures(paths, nmos, pmos, inputs, footer)
    return report


def merged(devices):
    """Magic splits a two-finger device into two devices with one gate between the same
    two nodes, with source and drain in either order. They are merged into one element."""
    groups = {}
    for device in devices:
        groups.setdefault((device.gate, frozenset((device.drain, device.source))), []).append(device)
    elements = [Element(gate, ends, tuple(device.name for device in group),
                        tuple((device.w, device.l) for device in group))
                for (gate, ends), group in groups.items()]
    return sorted(elements, key=lambda element: (element.gate, sorted(element.ends)))


def merged_elements(nmos, inputs):
    return merged(device for device in nmos if device.gate in inputs and device.drain != device.source)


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


def device_failures(paths, nmos, pmos, inputs, footer):
    failures = []

    # LATCH
    roles = {key: name for name, key in LATCH.items()}
    latch = {}
    for element in merged(pmos):
        name = roles.get((element.gate, element.ends))
        if name:
            latch[name] = element
        else:
            failures.append(f"rule 4 fails: pMOS {element} gated by {element.gate} between "
                            f"{' and '.join(sorted(element.ends))} is neither M1 nor M2")
    for name, (gate, ends) in LATCH.items():
        if name not in latch:
            (drain,) = ends - {"PC1"}
            failures.append(f"rule 4 fails: no {name}, the pMOS from {drain} to PC1 gated by {gate}")
    if len(latch) == 2 and not alike(latch["M1"], latch["M2"]):
        failures.append(f"rule 4 fails: latch unequal, M1 {latch['M1']} against M2 {latch['M2']}")

    # PDN DEVICES
    pdn = sorted({element for path in paths for element in path.elements},
                 key=lambda element: (element.gate, sorted(element.ends)))
    failures += unequal("PDN devices", pdn, lambda element: f"{'+'.join(element.devices)} ({element.gate})")

    # DISCHARGE
    inner = sorted({node for path in paths for node in path.inner})
    m6 = {}
    for element in merged(device for device in nmos if device.gate == "DIS"):
        nodes = element.ends - {"VSS"}
        if len(element.ends) == 2 and len(nodes) == 1 and nodes <= set(OUTPUTS) | set(inner):
            (node,) = nodes
            m6[node] = element
        else:
            failures.append(f"rule 4 fails: DIS device {element} between {' and '.join(sorted(element.ends))} "
                            f"is no M6 from an output or inner node to VSS")
    for output in OUTPUTS:
        if output not in m6:
            failures.append(f"rule 4 fails: no M6 from {output} to VSS")
    covered = [node for node in inner if node in m6]
    bare = [node for node in inner if node not in m6]
    if covered and bare:
        failures.append(f"rule 4 fails: M6 on inner node{'s' * (len(covered) > 1)} {', '.join(covered)} "
                        f"but none on {', '.join(bare)}")
    discharge = [m6[node] for node in OUTPUTS + tuple(inner) if node in m6]
    failures += unequal("M6", discharge, lambda element: f"{'+'.join(element.devices)} on {node_of(element)}")

    # F CLAMPS
    # None, or one from F to VSS gated by each output, alike
    clamps = {}
    for element in merged(device for device in nmos if device.gate not in {*inputs, "PC3", "DIS"}):
        if element.gate in OUTPUTS and element.ends == frozenset((footer, "VSS")):
            clamps[element.gate] = element
        else:
            failures.append(f"rule 4 fails: nMOS {element} gated by {element.gate} between "
                            f"{' and '.join(sorted(element.ends))} is no PDN device, footer, M6 or F clamp")
    if len(clamps) == 1:
        (output,) = clamps
        other = next(name for name in OUTPUTS if name != output)
        failures.append(f"rule 4 fails: F clamp {clamps[output]} gated by {output}, none gated by {other}")
    failures += unequal("F clamps", [clamps[output] for output in OUTPUTS if output in clamps],
                        lambda element: f"{'+'.join(element.devices)} ({element.gate})")

    # FINGER LENGTHS
    for element in list(latch.values()) + pdn + discharge + list(clamps.values()):
        lengths = [l for _, l in element.sizes]
        if not alike_size(min(lengths), max(lengths)):
            fingers = ", ".join(f"{name} l={l:g}u" for name, l in zip(element.devices, lengths))
            failures.append(f"rule 4 fails: fingers of one device differ in length: {fingers}")
    return failures


def node_of(element):
    (node,) = element.ends - {"VSS"}
    return node


def alike_size(first, second):
    return isclose(first, second, rel_tol=TOLERANCE)


def alike(first, second):
    return alike_size(first.w, second.w) and alike_size(first.l, second.l)


def unequal(kind, elements, label):
    groups = []
    for element in elements:
        group = next((group for group in groups if alike(group[0], element)), None)
        if group:
            group.append(element)
        else:
            groups.append([element])
    if len(groups) < 2:
        return []

    groups.sort(key=len, reverse=True)
    common, *others = groups
    odd = [element for group in others for element in group]
    if len(common) > len(odd):
        return [f"rule 4 fails: {kind} unequal, {label(element)} {element.size()} "
                f"against {common[0].size()} for the other {len(common)}" for element in odd]
    listed = "; ".join(", ".join(f"{label(element)} {element.size()}" for element in group) for group in groups)
    return [f"rule 4 fails: {kind} unequal: {listed}"]
