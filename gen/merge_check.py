# Merged extraction against the full one

import argparse
import collections
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import merge_fingers  # noqa: E402

# Largest change of a node's capacitance
LIMIT = 0.05

# Nets that are ground to the benches
GROUNDS = {"0", "vss", "gnd"}


class CheckError(Exception):
    pass


def read_targets(path):
    """The nodes of the wiring targets, each with its complement or None."""
    nodes = collections.OrderedDict()
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CheckError("no targets file %s (%s)" % (path, error.strerror))
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 4:
            raise CheckError("%s:%d: a target needs NODE KIND COMPLEMENT TARGET_FF" % (path, number))
        nodes[words[0]] = None if words[2] == "-" else words[2]
    if not nodes:
        raise CheckError("%s names no node" % path)
    return nodes


def net_names(netlist, source):
    """The name of each node's net: the part of its nodes' names before '__'."""
    wires = merge_fingers.nets(netlist)
    names = collections.defaultdict(set)
    nodes = set(netlist["ports"])
    for kind in ("devices", "resistors", "capacitors"):
        for element in netlist[kind]:
            nodes.update(element["nodes"])
    for node in nodes:
        names[wires.find(node)].add(node.split("__")[0])
    for root, found in names.items():
        if len(found) > 1:
            raise CheckError("%s: one net has the names %s" % (source, " and ".join(sorted(found))))
    named = {}
    for node in nodes:
        named[node] = next(iter(names[wires.find(node)]))
    seen = collections.defaultdict(set)
    for root, found in names.items():
        seen[next(iter(found))].add(root)
    for name, roots in seen.items():
        if len(roots) > 1:
            raise CheckError("%s: %d nets are named %s" % (source, len(roots), name))
    return named


def capacitance(path, nodes, merged):
    """Each node's total, coupling to other signal nets and coupling to its complement, in fF."""
    try:
        with open(path) as handle:
            netlist = merge_fingers.parse(handle.read(), path, merged)
    except OSError as error:
        raise CheckError("no netlist %s (%s)" % (path, error.strerror))
    except merge_fingers.NetlistError as error:
        raise CheckError(str(error))
    named = net_names(netlist, path)
    present = set(named.values())
    for node in nodes:
        if node not in present:
            raise CheckError("%s has no net %s" % (path, node))
    figures = {node: {"total": 0.0, "coupling": 0.0, "complement": 0.0} for node in nodes}
    for capacitor in netlist["capacitors"]:
        first, second = (named.get(n, n.split("__")[0]) for n in capacitor["nodes"])
        if first == second:
            continue
        for node, other in ((first, second), (second, first)):
            if node not in figures:
                continue
            farads = capacitor["amount"] * 1e15
            figures[node]["total"] += farads
            if other not in GROUNDS:
                figures[node]["coupling"] += farads
            if other == nodes[node]:
                figures[node]["complement"] += farads
    return figures


def judge(full, merged):
    """Rows of node, figure, full, merged and verdict. A figure that grows or shrinks past the limit fails."""
    rows = []
    for node in full:
        for figure in ("total", "coupling", "complement"):
            reference, value = full[node][figure], merged[node][figure]
            if reference == 0.0 and value == 0.0:
                continue
            change = abs(value - reference) / reference if reference else float("inf")
            rows.append((node, figure, reference, value, change, "pass" if change <= LIMIT + 1e-12 else "FAIL"))
    return rows


def main():
    parser = argparse.ArgumentParser(description="compare each node's capacitance in the merged and the full extraction")
    parser.add_argument("full", help="Magic's rc extraction")
    parser.add_argument("merged", help="the merged-finger netlist")
    parser.add_argument("targets", help="the wiring targets, which name the nodes")
    args = parser.parse_args()

    # Read both netlists
    try:
        nodes = read_targets(args.targets)
        print("merge_check: %d nodes of %s" % (len(nodes), args.targets), flush=True)
        full = capacitance(args.full, nodes, False)
        merged = capacitance(args.merged, nodes, True)
    except CheckError as error:
        # Flush the progress first, so that the error ends a merged log
        sys.stdout.flush()
        print("merge_check: FAIL %s" % error, file=sys.stderr)
        return 1

    # Compare node by node
    rows = judge(full, merged)
    print("%-10s %-10s %9s %9s %7s" % ("node", "figure", "full fF", "merged fF", "change"))
    for node, figure, reference, value, change, verdict in rows:
        print("%-10s %-10s %9.3f %9.3f %6.2f%% %s" % (node, figure, reference, value, 100.0 * change, verdict))
    failed = [row for row in rows if row[5] != "pass"]
    if failed:
        print("merge_check: FAIL %d of %d figures move past %g %%" % (len(failed), len(rows), 100 * LIMIT))
        return 1
    print("merge_check: pass, %d figures within %g %%" % (len(rows), 100 * LIMIT))
    return 0


if __name__ == "__main__":
    sys.exit(main())
