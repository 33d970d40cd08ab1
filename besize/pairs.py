from dataclasses import dataclass, field

from .netlist import read

PAIRS = (("A", "A_N"), ("B", "B_N"), ("Y", "Y_N"))
INPUTS = ("A", "A_N", "B", "B_N")
OUTPUTS = ("Y", "Y_N")
FIXED = ("VSS", "VNW", "PC1", "PC3", "DIS")
SUMMED = ("VNW", "PC1", "PC3")  # over all pairs of the cell
PER_PAIR = ("VSS", "DIS")
GROUND = "0"
FLOAT_OHMS = 1e12  # Magic's Rfloat is 1e15

# Totals are rounded once to whole zeptofarads (1e-6 fF) and compared as integers, so float
# noise in a sum of C lines cannot carry a figure across a limit. Exactly 0.02 and 0.1 fF pass.
ZEPTOFARAD = 1e-21
SUM_LIMIT = 20_000  # zF
PAIR_LIMIT = 100_000  # zF


class PairsError(ValueError):
    pass


def zeptofarads(farads):
    return round(farads / ZEPTOFARAD)


def femtofarads(zeptofarads):
    return zeptofarads / 1e6


@dataclass
class Pair:
    first: str
    second: str
    totals: dict  # rail -> {fixed net: zF}

    def difference(self, net):
        return self.totals[self.first][net] - self.totals[self.second][net]

    def clock(self, rail):
        return self.totals[rail]["PC1"] + self.totals[rail]["PC3"]

    def __str__(self):
        return f"{self.first}, {self.second}"


@dataclass
class Report:
    cell: str
    source: str
    floating: list = field(default_factory=list)
    pairs: list = field(default_factory=list)
    outputs: dict = field(default_factory=dict)  # input rail -> {Y, Y_N: zF}, reported without a limit
    dis: dict = None  # neighbour -> zF, the load of DIS, reported without a limit
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures

    @property
    def summed(self):
        return sum(abs(pair.difference(net)) for pair in self.pairs for net in SUMMED)

    def largest(self, net):
        return max(abs(pair.difference(net)) for pair in self.pairs)

    def lines(self):
        lines = [f"pairs {self.cell} ({self.source})"]
        lines += [f"  note: floating well {node} counted as VNW" for node in self.floating]
        for pair in self.pairs:
            lines.append(f"  {str(pair) + ' (fF)':<16}" + "".join(f"{net:>9}" for net in FIXED))
            for rail in (pair.first, pair.second):
                lines.append(f"    {rail:<14}" + "".join(f"{femtofarads(pair.totals[rail][net]):9.4f}"
                                                    for net in FIXED))
            lines.append(f"    {pair.first + ' - ' + pair.second:<14}"
                         + "".join(f"{femtofarads(pair.difference(net)):9.4f}" for net in FIXED))
            for rail in (pair.first, pair.second):
                if rail in INPUTS:
                    lines.append(f"    {rail} to PC1 + PC3: {femtofarads(pair.clock(rail)):.4f} fF")
            for rail in (pair.first, pair.second):
                if rail in self.outputs:
                    lines.append(f"    {rail} to Y, Y_N: " + ", ".join(f"{femtofarads(self.outputs[rail][output]):.4f}"
                                                                    for output in OUTPUTS) + " fF")
        if self.dis is None:
            lines.append("  DIS load: no C line on DIS")
        else:
            lines.append("  DIS load (fF)")
            lines += [f"    {net:<14}{femtofarads(value):9.4f}" for net, value in self.dis.items()]
            lines.append(f"    {'total':<14}{femtofarads(sum(self.dis.values())):9.4f}")
        lines.append(f"  VNW, PC1 and PC3 differences summed over {len(self.pairs)} pairs: "
                     f"{femtofarads(self.summed):.6f} fF, limit {femtofarads(SUM_LIMIT):g} fF")
        for net in PER_PAIR:
            lines.append(f"  largest {net} difference of a pair: {femtofarads(self.largest(net)):.6f} fF, "
                         f"limit {femtofarads(PAIR_LIMIT):g} fF")
        lines += [f"  fail: {failure}" for failure in self.failures]
        lines.append("PASS" if self.passed else "FAIL")
        return lines


def floating_wells(subckt):
    """Nodes tied to ground only through a resistor of FLOAT_OHMS or more, as Magic writes
    a well that no contact of the cell reaches."""
    ports = {port.upper() for port in subckt.ports}
    terminals = {net for device in subckt.devices.values() for net in device.nets()}
    high = set()
    tied = set()
    for resistor in subckt.passives.values():
        if resistor.kind != "resistor":
            continue
        ends = {resistor.plus, resistor.minus}
        if GROUND in ends and len(ends) == 2 and resistor.value >= FLOAT_OHMS:
            high |= ends - {GROUND}
        else:
            tied |= ends
    return sorted(node for node in high - tied - terminals if node.upper() not in ports)


def capacitances(subckt, aliases=None):
    """Farads between each two nets, summed over all C lines that join them, under both
    orders of the two. aliases maps a node to the net it is counted as."""
    aliases = aliases or {}
    known = {port.upper() for port in subckt.ports} | set(FIXED)

    def net(name):
        name = aliases.get(name, name)
        return name.upper() if name.upper() in known else name

    table = {}
    for capacitor in subckt.passives.values():
        if capacitor.kind != "capacitor":
            continue
        plus, minus = net(capacitor.plus), net(capacitor.minus)
        if plus == minus:
            continue
        for key in ((plus, minus), (minus, plus)):
            table[key] = table.get(key, 0.0) + capacitor.value
    return table


def dis_load(subckt):
    """Zeptofarads from DIS to each other net, largest first, with floating wells counted as VNW."""
    load = load_of("DIS", capacitances(subckt, {node: "VNW" for node in floating_wells(subckt)}))
    if not load:
        raise PairsError(f"{subckt.name}: no C line on DIS")
    return load


def load_of(net, table):
    load = {other: zeptofarads(value) for (first, other), value in table.items() if first == net}
    return dict(sorted(load.items(), key=lambda item: (-item[1], item[0])))


def check_file(path, cell, schematic):
    ports = read(schematic, cell).ports
    return check(read(path, cell), path, ports)


def check(subckt, source, ports):
    """ports are the schematic's, which choose the pairs."""
    ports = {port.upper() for port in ports}
    checked = [pair for pair in PAIRS if ports & set(pair)]
    if not checked:
        raise PairsError(f"{subckt.name} has no port of the pairs {', '.join(map(' and '.join, PAIRS))}")

    # Count a floating well as VNW. In a CBSPAL cell it is the band under the VNW rail, which
    # the row's taps join to VNW.
    report = Report(subckt.name, str(source), floating_wells(subckt))
    table = capacitances(subckt, {node: "VNW" for node in report.floating})
    touched = {net for net, _ in table}

    # TOTALS
    for first, second in checked:
        for rail in (first, second):
            if rail not in touched:
                raise PairsError(f"{source}: rail {rail} of the pair {first}, {second} has no capacitance")
        totals = {rail: {net: zeptofarads(table.get((rail, net), 0.0)) for net in FIXED}
                  for rail in (first, second)}
        report.pairs.append(Pair(first, second, totals))
        for rail in (first, second):
            if rail in INPUTS:
                report.outputs[rail] = {output: zeptofarads(table.get((rail, output), 0.0)) for output in OUTPUTS}

    # DIS LOAD
    report.dis = load_of("DIS", table) or None
    if report.dis is None:
        report.failures.append("no C line on DIS, so the extraction is not that of a CBSPAL cell")

    # LIMITS
    if report.summed > SUM_LIMIT:
        report.failures.append(f"VNW, PC1 and PC3 differences sum to {femtofarads(report.summed):.6f} fF "
                               f"over the pairs, above {femtofarads(SUM_LIMIT):g} fF")
    for pair in report.pairs:
        for net in PER_PAIR:
            if abs(pair.difference(net)) > PAIR_LIMIT:
                report.failures.append(f"pair {pair} differs by {femtofarads(pair.difference(net)):.6f} fF "
                                       f"to {net}, above {femtofarads(PAIR_LIMIT):g} fF")
    return report
