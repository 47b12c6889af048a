# Merged-finger extraction

import argparse
import collections
import re
import sys

# Terminals of each device model
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3}
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}

# Largest resistor that is a wire
# signoff ties each floating net to ground through 1e15 ohm, and Magic's
# substrate paths run to 1e13 ohm. Neither joins two nets.
WIRE_OHMS = 1e9

# Parameters that differ between the fingers of one device
# Edge fingers carry more diffusion, so these are averaged over the merged
# fingers, which keeps the device's whole junction area and perimeter.
AVERAGED = ("ad", "as", "pd", "ps")

UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]?)$")


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in UNITS:
        raise NetlistError("%s: '%s' is not a number" % (where, text))
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def parse(text, source, merged=False):
    netlist = {"ports": None, "devices": [], "resistors": [], "capacitors": [], "comments": []}
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        where = "%s:%d" % (source, number)
        words = line.split()
        if not words:
            continue
        head = words[0].lower()

        # Comments and the subcircuit frame
        if head.startswith("*"):
            netlist["comments"].append(line)
        elif head == ".subckt":
            if netlist["ports"] is not None:
                raise NetlistError("%s: a second .subckt" % where)
            if len(words) < 3:
                raise NetlistError("%s: .subckt without ports" % where)
            netlist["name"], netlist["ports"] = words[1], words[2:]
        elif head == ".ends":
            if netlist["ports"] is None or ended:
                raise NetlistError("%s: .ends without its .subckt" % where)
            ended = True
        elif netlist["ports"] is None or ended:
            raise NetlistError("%s: an element outside the subcircuit" % where)

        # Devices, wires and capacitors
        elif head[0] == "x":
            model = next((w for w in words[1:] if "=" not in w and w in TERMINALS), None)
            if model is None:
                raise NetlistError("%s: a device of no known model: %s" % (where, line.strip()))
            count = TERMINALS[model]
            if len(words) < count + 2 or words[count + 1] != model:
                raise NetlistError("%s: %s needs %d terminals" % (where, model, count))
            parameters = collections.OrderedDict()
            for word in words[count + 2:]:
                if "=" not in word:
                    raise NetlistError("%s: '%s' is not a parameter" % (where, word))
                key, text_value = word.split("=", 1)
                parameters[key.lower()] = text_value
            if model in MOS and not merged and ("m" in parameters or "ng" in parameters or "nf" in parameters):
                raise NetlistError("%s: the device is merged already" % where)
            if model in MOS and any(k not in parameters for k in AVERAGED):
                raise NetlistError("%s: a transistor without %s" % (where, ", ".join(AVERAGED)))
            netlist["devices"].append({"name": words[0], "nodes": words[1:count + 1], "model": model,
                                       "parameters": parameters, "where": where})
        elif head[0] in "rc":
            if len(words) != 4:
                raise NetlistError("%s: %s needs two nodes and a value" % (where, words[0]))
            kind = "resistors" if head[0] == "r" else "capacitors"
            netlist[kind].append({"name": words[0], "nodes": words[1:3], "value": words[3],
                                  "amount": value(words[3], where)})
        else:
            raise NetlistError("%s: an unknown line: %s" % (where, line.strip()))
    if netlist["ports"] is None or not ended:
        raise NetlistError("%s: no complete .subckt" % source)
    if not any(d["model"] in MOS for d in netlist["devices"]):
        raise NetlistError("%s: no transistor" % source)
    return netlist


class Sets:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[second] = first


def nets(netlist):
    wires = Sets()
    for node in netlist["ports"]:
        wires.find(node)
    for resistor in netlist["resistors"]:
        if resistor["amount"] < WIRE_OHMS:
            wires.join(*resistor["nodes"])
    return wires


def merge(netlist):
    wires = nets(netlist)

    # Group the fingers of each device
    # Source and drain are ordered by net, since Magic names either side first.
    groups = collections.OrderedDict()
    others = []
    for device in netlist["devices"]:
        if device["model"] not in MOS:
            others.append(device)
            continue
        drain, gate, source, bulk = device["nodes"]
        parameters = device["parameters"]
        if wires.find(source) < wires.find(drain):
            drain, source = source, drain
            parameters = collections.OrderedDict(parameters)
            parameters["ad"], parameters["as"] = parameters["as"], parameters["ad"]
            parameters["pd"], parameters["ps"] = parameters["ps"], parameters["pd"]
        kept = tuple((k, v) for k, v in parameters.items() if k not in AVERAGED)
        key = (device["model"], kept) + tuple(wires.find(n) for n in (drain, gate, source, bulk))
        groups.setdefault(key, []).append((drain, gate, source, bulk, dict(device, parameters=parameters)))

    # Join the fingers' terminal nodes
    joined = Sets()
    for node in netlist["ports"]:
        joined.find(node)
    for fingers in groups.values():
        for role in range(4):
            for finger in fingers[1:]:
                joined.join(fingers[0][role], finger[role])

    # Name each joined node by a port, else by its first node
    order = {}
    for node in list(netlist["ports"]) + [n for d in netlist["devices"] for n in d["nodes"]] + \
            [n for e in netlist["resistors"] + netlist["capacitors"] for n in e["nodes"]]:
        order.setdefault(node, len(order))
    members = collections.defaultdict(list)
    for node in order:
        members[joined.find(node)].append(node)
    ports = set(netlist["ports"])
    name = {}
    for nodes in members.values():
        named = [n for n in nodes if n in ports]
        if len(named) > 1:
            raise NetlistError("merging would join the ports %s" % " and ".join(named))
        if len({wires.find(n) for n in nodes}) > 1:
            raise NetlistError("merging would join two nets at %s" % nodes[0])
        chosen = named[0] if named else min(nodes, key=order.get)
        for node in nodes:
            name[node] = chosen

    # Write the merged devices
    merged = {"name": netlist["name"], "ports": netlist["ports"], "devices": [], "resistors": [],
              "capacitors": [], "dropped_resistors": 0, "dropped_capacitors": 0, "dropped_farads": 0.0,
              "fingers": len(netlist["devices"]) - len(others)}
    for index, fingers in enumerate(groups.values()):
        first = fingers[0][4]
        parameters = collections.OrderedDict()
        for key, text_value in first["parameters"].items():
            if key in AVERAGED:
                total = sum(value(f[4]["parameters"][key], f[4]["where"]) for f in fingers)
                parameters[key] = "%.6g" % (total / len(fingers))
            else:
                parameters[key] = text_value
        parameters["m"] = str(len(fingers))
        merged["devices"].append({"name": "XM%d" % index, "model": first["model"],
                                  "nodes": [name[n] for n in fingers[0][:4]], "parameters": parameters})
    for device in others:
        merged["devices"].append({"name": device["name"], "model": device["model"],
                                  "nodes": [name[n] for n in device["nodes"]], "parameters": device["parameters"]})

    # Keep every wire and capacitor between two different nodes
    for kind in ("resistors", "capacitors"):
        for element in netlist[kind]:
            first, second = (name[n] for n in element["nodes"])
            if first == second:
                merged["dropped_" + kind] += 1
                if kind == "capacitors":
                    merged["dropped_farads"] += element["amount"]
                continue
            merged[kind].append(dict(element, nodes=[first, second]))
    return merged


def write(merged, source):
    lines = ["* %s, generated by gen/merge_fingers.py from %s" % (merged["name"], source),
             "* Each device's fingers are one device with m fingers, their terminals joined",
             ".subckt %s %s" % (merged["name"], " ".join(merged["ports"]))]
    for device in merged["devices"]:
        words = [device["name"]] + device["nodes"] + [device["model"]]
        words += ["%s=%s" % item for item in device["parameters"].items()]
        lines.append(" ".join(words))
    for kind in ("resistors", "capacitors"):
        for element in merged[kind]:
            lines.append(" ".join([element["name"]] + element["nodes"] + [element["value"]]))
    lines.append(".ends %s" % merged["name"])
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="merge the fingers of Magic's rc extraction")
    parser.add_argument("full", help="Magic's rc extraction from signoff extract")
    parser.add_argument("merged", help="the merged netlist to write")
    args = parser.parse_args()

    # Read the full extraction
    try:
        with open(args.full) as handle:
            netlist = parse(handle.read(), args.full)
        merged = merge(netlist)
    except (OSError, NetlistError) as error:
        # Flush the progress first, so that the error ends a merged log
        sys.stdout.flush()
        print("merge_fingers: FAIL %s" % error, file=sys.stderr)
        return 1
    print("merge_fingers: %s has %d devices, %d wires and %d capacitors" % (
        args.full, len(netlist["devices"]), len(netlist["resistors"]), len(netlist["capacitors"])))

    # Write the merged netlist
    with open(args.merged, "w") as handle:
        handle.write(write(merged, args.full))
    transistors = sum(1 for d in merged["devices"] if d["model"] in MOS)
    print("merge_fingers: %d transistor fingers merged into %d devices" % (merged["fingers"], transistors))
    print("merge_fingers: %d wires and %d capacitors kept, %d wires and %d capacitors (%.3g fF) inside joined nodes" % (
        len(merged["resistors"]), len(merged["capacitors"]), merged["dropped_resistors"],
        merged["dropped_capacitors"], merged["dropped_farads"] * 1e15))
    print("merge_fingers: wrote %s" % args.merged)
    return 0


if __name__ == "__main__":
    sys.exit(main())
