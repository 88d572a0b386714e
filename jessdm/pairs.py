"""Wire capacitance of mirrored net pairs in an extracted netlist."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

LIMIT_F = 2e-15
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

# one half's name and its mirror's; every net that matches neither is its own mirror
MIRRORS = [
    (re.compile(r"^(.*)_p(\d*)$"), r"\1_n\2"),
    (re.compile(r"^(.*)_n(\d*)$"), r"\1_p\2"),
        (re.compile(r"^((?:.*_)?(?:sum1|x1|dac1|vin|vout|vg))p$"), r"\1n"),
    (re.compile(r"^((?:.*_)?(?:sum1|x1|dac1|vin|vout|vg))n$"), r"\1p"),
    (re.compile(r"^d$"), "db"),
    (re.compile(r"^db$"), "d"),
]
UNNAMED = re.compile(r"^net_[0-9_]+$")
FLOATING = "(floating)"


class NetlistError(Exception):
    pass


def value(text, where):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)", text.lower())
    if not match:
        raise NetlistError(f"{where}: cannot read the capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def mirror(net):
    for pattern, replacement in MIRRORS:
        if pattern.match(net):
            return pattern.sub(replacement, net)
    return net


class Netlist:
    def __init__(self):
        self.capacitance = defaultdict(float)
        self.devices = []
        self.nets = set()

    def coupling(self, first, second):
        return self.capacitance.get(frozenset((first, second)), 0.0)


def parse(lines, source="netlist"):
    netlist = Netlist()
    inside = False
    for number, raw in enumerate(lines, start=1):
        where = f"{source}:{number}"
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise NetlistError(f"{where}: continuation lines are not read")
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise NetlistError(f"{where}: a second .subckt inside the first")
            inside = True
            netlist.nets.update(words[2:])
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword.startswith("."):
            continue
        if keyword.startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"{where}: a capacitor needs two nets and a value")
            first, second = words[1], words[2]
            if first != second:
                netlist.capacitance[frozenset((first, second))] += value(words[3], where)
            netlist.nets.update((first, second))
        elif keyword.startswith("x"):
            # terminals run up to the model name, which is the last word before the parameters
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise NetlistError(f"{where}: a device needs its nets and a model")
            netlist.devices.append((plain[-1], plain[:-1]))
            netlist.nets.update(plain[:-1])
    if not netlist.capacitance:
        raise NetlistError(f"{source}: no wire capacitance found")
    return netlist


def chain_names(netlist):
    # an unnamed node between two series resistors is named by the named ends of its chain
    # and its place along it, so that both halves' chains name their nodes alike
    resistors = defaultdict(list)
    touched = set()
    for model, nets in netlist.devices:
        touched.update(nets)
        if model.lower() in ("rppd", "rhigh", "rsil") and len(nets) >= 2:
            first, second = nets[0], nets[1]
            resistors[first].append(second)
            resistors[second].append(first)

    names = {}
    for net in netlist.nets:
        if not UNNAMED.match(net):
            continue
        if net not in touched:
            names[net] = FLOATING
            continue
        if len(resistors[net]) != 2:
            raise NetlistError(f"{net} is unnamed and no node of a resistor chain")
        ends = []
        for start in resistors[net]:
            previous, here, steps = net, start, 1
            while UNNAMED.match(here):
                onward = [other for other in resistors[here] if other != previous]
                if len(resistors[here]) != 2 or len(onward) != 1:
                    raise NetlistError(f"{net} lies on a chain that branches at {here}")
                previous, here, steps = here, onward[0], steps + 1
            ends.append((here, steps))
        # count from the end whose mirror-free name sorts first, the same for both halves
        ends.sort(key=lambda end: (min(end[0], mirror(end[0])), end[1]))
        (start, steps), (end, remaining) = ends
        names[net] = f"{start}>{end}#{steps}/{steps + remaining}"
    return names


def lumped(netlist):
    names = chain_names(netlist)
    capacitance = defaultdict(float)
    for pair, farads in netlist.capacitance.items():
        first, second = (names.get(net, net) for net in pair)
        if first != second:
            capacitance[frozenset((first, second))] += farads
    nets = {names.get(net, net) for net in netlist.nets}
    return capacitance, nets


def mirror_name(net):
    if ">" in net:
        ends, place = net.split("#")
        start, end = ends.split(">")
        steps, total = (int(number) for number in place.split("/"))
        if mirror(start) == end:
            # a chain between the two halves, such as a split degeneration resistor, mirrors onto itself
            return f"{start}>{end}#{total - steps}/{total}"
        return f"{mirror(start)}>{mirror(end)}#{steps}/{total}"
    return mirror(net)


def compare(netlist):
    capacitance, nets = lumped(netlist)
    pairs = sorted({tuple(sorted((net, mirror_name(net)))) for net in nets if mirror_name(net) != net})
    missing = [pair for pair in pairs if not set(pair) <= nets]
    if missing:
        raise NetlistError("mirror missing for " + ", ".join(net for pair in missing for net in pair if net in nets))

    def coupling(first, second):
        return capacitance.get(frozenset((first, second)), 0.0)

    rows = []
    seen = set()
    for first, second in pairs:
        total_first = sum(farads for pair, farads in capacitance.items() if first in pair)
        total_second = sum(farads for pair, farads in capacitance.items() if second in pair)
        rows.append((abs(total_first - total_second), first, second, "(total)", total_first, total_second))
        for third in sorted(nets - {first, second}):
            # sum1p to x1n and sum1n to x1p is the same comparison as x1n to sum1p and x1p to sum1n
            key = frozenset((frozenset((first, third)), frozenset((second, mirror_name(third)))))
            if key in seen:
                continue
            seen.add(key)
            here, there = coupling(first, third), coupling(second, mirror_name(third))
            rows.append((abs(here - there), first, second, third, here, there))
    return sorted(rows, reverse=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jessdm.pairs")
    parser.add_argument("netlist")
    parser.add_argument("--limit-ff", type=float, default=LIMIT_F * 1e15)
    parser.add_argument("--show", type=int, default=10, help="rows printed, worst first")
    args = parser.parse_args(argv)

    try:
        text = Path(args.netlist).read_text().splitlines()
        rows = compare(parse(text, args.netlist))
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"pairs: {error}", file=sys.stderr)
        return 1
    if not rows:
        print(f"pairs: {args.netlist} holds no mirrored pair", file=sys.stderr)
        return 1

    print(f"{'net':<28} {'mirror':<28} {'to':<32} {'fF':>9} {'mirror fF':>9} {'diff':>7}")
    for difference, first, second, third, a, b in rows[:args.show]:
        mirrored = "" if third == "(total)" else mirror_name(third)
        to = third if mirrored == third or not mirrored else f"{third} / {mirrored}"
        print(f"{first:<28} {second:<28} {to:<32} {a * 1e15:9.2f} {b * 1e15:9.2f} {difference * 1e15:7.2f}")
    over = [row for row in rows if row[0] > args.limit_ff * 1e-15]
    worst = rows[0]
    print(f"worst pair {worst[1]} / {worst[2]} to {worst[3]}: {worst[0] * 1e15:.2f} fF "
          f"({len(over)} of {len(rows)} comparisons over {args.limit_ff:g} fF)")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
