"""Reduce Magic's extracted netlist to the schematic's device count, keeping its wiring capacitance.

Magic writes every MOS finger and every resistor segment as its own device. Each MOS instance brings the kit
model's internal drain, source and body nodes, and each resistor segment the kit's voltage-dependent body, which
made the extracted ring three times slower to simulate than its schematic, with the resistors costing most.

- MOS fingers with the same model, length, gate, bulk and pair of diffusion nets become one instance with the
  summed width, areas and perimeters and nf set to their count.
- Resistor segments of one model and substrate in series, through nodes that Magic named itself and that
  touch nothing but the two segments and wiring capacitors, become one resistor of the summed length. This
  drops the heads between segments, under 0.3% of the bias filter's resistance and 1.3% of each vr divider
  resistor, both alike.
- A wiring capacitor on such an inner node is split in halves between the chain's two ends; one whose both
  plates fall on the same net is dropped.
"""
import argparse
import collections
import re
import sys

NUMBER = r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?"
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
INNER = re.compile(r"net_[0-9_]+$")


class NetlistError(ValueError):
    pass


def _parameters(name, words):
    values = {}
    for word in words:
        match = re.fullmatch(rf"(\w+)=({NUMBER})(meg|[fpnumkg]?)", word, re.I)
        if not match:
            raise NetlistError(f"{name}: unreadable parameter {word!r}")
        values[match.group(1).lower()] = float(match.group(2)) * SCALE[match.group(3).lower()]
    return values


def _value(name, word):
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg]?)", word, re.I)
    if not match:
        raise NetlistError(f"{name}: unreadable value {word!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse(text):
    """(header lines, devices, capacitors, footer lines) of the one subcircuit."""
    lines = [line for line in text.splitlines() if line.strip()]
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not expected in Magic's extracted netlist")
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError("expected exactly one .subckt and its .ends")
    header, footer = lines[:starts[0] + 1], lines[ends[0]:]
    devices, capacitors = [], []
    for line in lines[starts[0] + 1:ends[0]]:
        words = line.split()
        if line.startswith("*"):
            continue
        if words[0][0] in "Cc" and len(words) == 4:
            capacitors.append([words[1], words[2], _value(words[0], words[3])])
        elif words[0][0] in "Xx" and len(words) >= 6 and re.search(r"[np]fet", words[5]):
            devices.append({"kind": "mos", "name": words[0], "nodes": words[1:5], "model": words[5],
                            "values": _parameters(words[0], words[6:])})
        elif words[0][0] in "Xx" and len(words) >= 5 and re.search(r"__res_", words[4]):
            devices.append({"kind": "res", "name": words[0], "nodes": words[1:4], "model": words[4],
                            "values": _parameters(words[0], words[5:])})
        elif words[0][0] in "Xx":
            devices.append({"kind": "other", "line": line, "nodes": words[1:-1]})
        else:
            raise NetlistError(f"unexpected line {line!r}")
    return header, devices, capacitors, footer


def merge_fingers(devices):
    merged, groups = [], {}
    for device in devices:
        if device["kind"] != "mos":
            merged.append(device)
            continue
        values = dict(device["values"])
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in values:
                raise NetlistError(f"{device['name']}: no {key}")
        if values.get("nf", 1) != 1 or "m" in values or "mult" in values:
            raise NetlistError(f"{device['name']}: expected one finger without a multiplier")
        drain, gate, source, bulk = device["nodes"]
        if drain > source:
            drain, source = source, drain
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        key = (device["model"], drain, gate, source, bulk, round(values["l"], 6))
        if key not in groups:
            groups[key] = {"kind": "mos", "name": device["name"], "nodes": [drain, gate, source, bulk],
                           "model": device["model"], "values": {"w": 0.0, "l": values["l"], "ad": 0.0,
                                                                "as": 0.0, "pd": 0.0, "ps": 0.0, "nf": 0}}
            merged.append(groups[key])
        total = groups[key]["values"]
        for field in ("w", "ad", "as", "pd", "ps"):
            total[field] += values[field]
        total["nf"] += 1
    return merged


def merge_series(devices, capacitors, ports):
    """Collapse resistor chains through inner nodes; returns devices and capacitors with those nodes mapped."""
    touches = collections.Counter()
    for device in devices:
        terminals = device["nodes"][:2] if device["kind"] == "res" else device["nodes"]
        touches.update(terminals)
        if device["kind"] == "res":
            touches.update(device["nodes"][2:])
    resistors = [device for device in devices if device["kind"] == "res"]
    by_node = collections.defaultdict(list)
    for resistor in resistors:
        for node in resistor["nodes"][:2]:
            by_node[node].append(resistor)

    def inner(node):
        if node in ports or not INNER.match(node) or touches[node] != 2 or len(by_node[node]) != 2:
            return False
        first, second = by_node[node]
        return (first is not second and first["model"] == second["model"]
                and first["nodes"][2] == second["nodes"][2]
                and abs(first["values"].get("w", 0) - second["values"].get("w", 0)) < 1e-9)

    used, chains, mapping = set(), [], {}
    for resistor in resistors:
        if id(resistor) in used:
            continue
        # walk to one end of the chain, then collect it from there
        node, current = resistor["nodes"][0], resistor
        while inner(node):
            other = next(r for r in by_node[node] if r is not current)
            node = other["nodes"][1] if other["nodes"][0] == node else other["nodes"][0]
            current = other
            if current is resistor:
                raise NetlistError(f"{resistor['name']}: a resistor loop through inner nodes")
        start, chain, inner_nodes = node, [], []
        while True:
            chain.append(current)
            used.add(id(current))
            far = current["nodes"][1] if current["nodes"][0] == node else current["nodes"][0]
            if not inner(far):
                break
            inner_nodes.append(far)
            node = far
            current = next(r for r in by_node[far] if r is not current)
        chains.append((start, far, chain))
        for name in inner_nodes:
            mapping[name] = (start, far)
    reduced = [device for device in devices if device["kind"] != "res"]
    for start, end, chain in chains:
        first = chain[0]
        values = dict(first["values"])
        values["l"] = sum(segment["values"]["l"] for segment in chain)
        reduced.append({"kind": "res", "name": first["name"], "nodes": [start, end, first["nodes"][2]],
                        "model": first["model"], "values": values})
    totals = collections.defaultdict(float)
    for plate_a, plate_b, value in capacitors:
        ends_a = mapping.get(plate_a, (plate_a,))
        ends_b = mapping.get(plate_b, (plate_b,))
        share = value / (len(ends_a) * len(ends_b))
        for node_a in ends_a:
            for node_b in ends_b:
                if node_a != node_b:
                    totals[tuple(sorted((node_a, node_b)))] += share
    return reduced, [[a, b, value] for (a, b), value in totals.items()]


def reduce(text):
    header, devices, capacitors, footer = parse(text)
    ports = set(header[-1].split()[2:])
    devices, capacitors = merge_series(merge_fingers(devices), capacitors, ports)
    lines = list(header)
    for device in devices:
        if device["kind"] == "other":
            lines.append(device["line"])
            continue
        values = device["values"]
        order = ["ad", "pd", "as", "ps", "w", "l", "nf"] if device["kind"] == "mos" else sorted(values)
        text_values = " ".join(f"{key}={values[key]:.6g}" for key in order if key in values)
        lines.append(f"{device['name']} {' '.join(device['nodes'])} {device['model']} {text_values}")
    lines += [f"Cw{index} {a} {b} {value:.5g}" for index, (a, b, value) in enumerate(capacitors)]
    return "\n".join(lines + footer) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            reduced = reduce(handle.read())
    except (OSError, NetlistError) as error:
        print(f"reduce_extracted: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(f"* generated by scripts/reduce_extracted.py from {args.netlist}\n{reduced}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
