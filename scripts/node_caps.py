#!/usr/bin/env python3
import argparse
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.IGNORECASE)


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError("cannot read the value '%s'" % text)
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SCALE.get(suffix, 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def node_capacitance(text, nodes):
    """Sum every capacitor that touches each node, whatever its other end."""
    totals = {node: 0.0 for node in nodes}
    capacitors = 0
    for line in logical_lines(text):
        if line[0] not in "cC":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ValueError("capacitor line with too few fields: %s" % line)
        farads = value(fields[3])
        if farads < 0:
            raise ValueError("negative capacitance: %s" % line)
        capacitors += 1
        for node in set(fields[1:3]):
            if node in totals:
                totals[node] += farads
    if capacitors == 0:
        raise ValueError("no capacitor in the netlist")
    return totals


def pairs_of(items, option, form):
    pairs = []
    for item in items:
        if item.count("=") != 1 or "" in item.split("="):
            raise ValueError("%s wants %s, not '%s'" % (option, form, item))
        pairs.append(tuple(item.split("=")))
    return pairs


def main(argv):
    parser = argparse.ArgumentParser(description="Wiring capacitance on chosen nodes of an extracted netlist, "
                                     "written as grounded capacitors for a bench, and the replica's wiring "
                                     "over the main's.")
    parser.add_argument("netlist", help="extracted SPICE netlist")
    parser.add_argument("--node", action="append", default=[], metavar="EXTRACTED=BENCH",
                        help="a node of the netlist and the bench node that takes its capacitance")
    parser.add_argument("--ratio", action="append", default=[], metavar="REPLICA=MAIN",
                        help="print the wiring capacitance of a replica node over that of its main node")
    parser.add_argument("-o", "--output", help="include file for the bench, needed with --node")
    args = parser.parse_args(argv)

    try:
        pairs = pairs_of(args.node, "--node", "EXTRACTED=BENCH")
        ratios = pairs_of(args.ratio, "--ratio", "REPLICA=MAIN")
        if not pairs and not ratios:
            raise ValueError("give at least one --node or --ratio")
        if pairs and not args.output:
            raise ValueError("--node needs -o")
        with open(args.netlist) as handle:
            text = handle.read()
        wanted = [extracted for extracted, _ in pairs] + [node for pair in ratios for node in pair]
        totals = node_capacitance(text, wanted)
        for node in wanted:
            if totals[node] == 0.0:
                raise ValueError("no capacitor touches node '%s'" % node)
    except (OSError, ValueError) as error:
        print("node_caps: %s" % error, file=sys.stderr)
        return 1

    if pairs:
        with open(args.output, "w") as handle:
            handle.write("* Wiring capacitance of the drawn core, written by scripts/node_caps.py from %s\n" % args.netlist)
            for extracted, bench in pairs:
                handle.write("Cwire_%s %s 0 %.4gf\n" % (re.sub(r"\W", "_", bench), bench, totals[extracted] * 1e15))
    for replica, main in ratios:
        print("wiring %s/%s = %.3f (%.1f fF over %.1f fF)" % (replica, main, totals[replica] / totals[main],
                                                          totals[replica] * 1e15, totals[main] * 1e15))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
