#!/usr/bin/env python3
"""Merge extracted fingers and resistor pieces"""

import argparse
import re
import sys
from collections import defaultdict

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
RESISTOR_MODELS = {"rppd", "rsil", "rhigh"}
SUMMED = {"w", "ng", "ad", "as", "pd", "ps"}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)

# Segment lengths may differ from the schematic by this much, as in LVS
SEGMENT_TOLERANCE = 0.01

# A resistor to ground this large only keeps an otherwise floating net solvable
FLOATING_OHM = 1e12
FLOATING_NODE = "floating"


class NetlistError(Exception):
    pass


def parse_number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def format_number(value):
    if value == 0:
        return "0"
    for suffix, scale in (("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3)):
        if abs(value) < scale * 1000 * (1 - 1e-9):
            return f"{value / scale:.6g}{suffix}"
    return f"{value:.6g}"


class Element:
    def __init__(self, index, text, name, nodes, model=None, params=None, value=None):
        self.index = index
        self.text = text
        self.name = name
        self.nodes = nodes
        self.model = model
        self.params = params or {}
        self.value = value

    def number(self, key, default=None, where=""):
        if key not in self.params:
            if default is None:
                raise NetlistError(f"{where or self.name}: no {key}")
            return default
        return parse_number(self.params[key], f"{where or self.name} {key}")


def logical_lines(text, source):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines or not lines[-1][1].strip() or lines[-1][1].startswith("*"):
                raise NetlistError(f"{source}:{number}: continuation without a line to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_element(number, line, source):
    where = f"{source}:{number}"
    tokens = line.split()
    name = tokens[0]
    kind = name[0].upper()
    if kind == "X":
        positional = [token for token in tokens[1:] if "=" not in token]
        params = {}
        for token in tokens[1:]:
            if "=" in token:
                key, _, value = token.partition("=")
                if not key or not value:
                    raise NetlistError(f"{where}: cannot read parameter '{token}'")
                params[key.lower()] = value
        named = [index for index, token in enumerate(tokens[1:]) if "=" in token]
        if named and any("=" not in token for token in tokens[1 + named[0]:]):
            raise NetlistError(f"{where}: a node follows the parameters")
        if len(positional) < 2:
            raise NetlistError(f"{where}: an instance needs nodes and a model")
        element = Element(number, line, name, positional[:-1], positional[-1].lower(), params)
        expected = 4 if element.model in MOS_MODELS else 3 if element.model in RESISTOR_MODELS else None
        if expected and len(element.nodes) != expected:
            raise NetlistError(f"{where}: {element.model} needs {expected} nodes, has {len(element.nodes)}")
        return element
    if kind in "CR":
        if len(tokens) != 4:
            raise NetlistError(f"{where}: expected '{name} node node value'")
        return Element(number, line, name, tokens[1:3], kind, value=parse_number(tokens[3], where))
    raise NetlistError(f"{where}: cannot parse '{line}'")


def read_extraction(text, source):
    header, elements, footer = [], [], []
    subckt = None
    for number, line in logical_lines(text, source):
        lower = line.lower()
        if not line.strip() or line.startswith("*"):
            (footer if subckt and subckt.get("ended") else header if subckt is None else elements).append(line)
            continue
        if lower.startswith(".subckt"):
            if subckt is not None:
                raise NetlistError(f"{source}:{number}: a second .subckt")
            tokens = line.split()
            if len(tokens) < 2:
                raise NetlistError(f"{source}:{number}: .subckt without a name")
            subckt = {"name": tokens[1], "ports": tokens[2:], "line": line}
            continue
        if lower.startswith(".ends"):
            if subckt is None or subckt.get("ended"):
                raise NetlistError(f"{source}:{number}: .ends without .subckt")
            subckt["ended"] = line
            continue
        if subckt is None or subckt.get("ended"):
            raise NetlistError(f"{source}:{number}: '{line}' is outside the subcircuit")
        if line.startswith("."):
            raise NetlistError(f"{source}:{number}: cannot parse '{line}'")
        elements.append(parse_element(number, line, source))
    if subckt is None or not subckt.get("ended"):
        raise NetlistError(f"{source}: no complete .subckt")
    return subckt, header, elements, footer


def read_schematic(text, source, top):
    """Flatten the schematic into leaf devices with the extraction's net names"""
    definitions = {}
    current = None
    for number, line in logical_lines(text, source):
        lower = line.lower()
        if lower.startswith(".subckt"):
            tokens = line.split()
            current = {"ports": [token for token in tokens[2:] if "=" not in token], "elements": []}
            definitions[tokens[1].lower()] = current
        elif lower.startswith(".ends"):
            current = None
        elif current is not None and line.strip() and not line.startswith(("*", ".")):
            current["elements"].append(parse_element(number, line, source))
    if top.lower() not in definitions:
        raise NetlistError(f"{source}: no .subckt {top}")

    leaves, nets = [], set()

    def flatten(name, mapping, prefix, depth):
        if depth > 20:
            raise NetlistError(f"{source}: hierarchy too deep at {name}")
        definition = definitions[name]
        for element in definition["elements"]:
            nodes = []
            for node in element.nodes:
                flat = mapping.get(node.lower(), f"{prefix}{node}".lower())
                nodes.append(flat)
                nets.add(flat)
            if element.model in definitions:
                ports = definitions[element.model]["ports"]
                if len(ports) != len(nodes):
                    raise NetlistError(f"{source}: {element.name} has {len(nodes)} nodes, {element.model} {len(ports)}")
                inner = {port.lower(): node for port, node in zip(ports, nodes)}
                flatten(element.model, inner, f"{prefix}{element.name}_".lower(), depth + 1)
            else:
                leaves.append(Element(element.index, element.text, element.name, nodes, element.model,
                                      element.params, element.value))

    ports = definitions[top.lower()]["ports"]
    flatten(top.lower(), {port.lower(): port.lower() for port in ports}, "", 0)
    nets.update(port.lower() for port in ports)
    return leaves, nets


def resistor_key(element):
    others = tuple(sorted((key, value) for key, value in element.params.items() if key != "l"))
    return element.model, element.nodes[2].lower(), others


def find_chains(resistors, attached, kept):
    """Chains of resistors in series through nodes that only two alike pieces and capacitors touch"""
    def inner(node):
        pieces = attached[node]["resistors"]
        return (node not in kept and not attached[node]["other"] and len(pieces) == 2
                and pieces[0] is not pieces[1] and resistor_key(pieces[0]) == resistor_key(pieces[1])
                and all(element.nodes[:2].count(node) == 1 for element in pieces))

    seen, chains = set(), []
    for element in resistors:
        if id(element) in seen:
            continue
        ends = []
        for start_side in (0, 1):
            node = element.nodes[start_side]
            previous = element
            path = []
            while inner(node.lower()):
                following = [piece for piece in attached[node.lower()]["resistors"] if piece is not previous][0]
                if following is element:
                    raise NetlistError(f"{element.name}: resistor pieces form a loop")
                path.append((node, following))
                node = following.nodes[1] if following.nodes[0].lower() == node.lower() else following.nodes[0]
                previous = following
            ends.append((node, path))
        (left, left_path), (right, right_path) = ends

        # Order the chain from the left end to the right end
        inner_nodes = [node for node, _ in reversed(left_path)] + [node for node, _ in right_path]
        pieces = [piece for _, piece in reversed(left_path)] + [element] + [piece for _, piece in right_path]
        nodes = [left] + inner_nodes + [right]
        for piece in pieces:
            seen.add(id(piece))
        chains.append((nodes, pieces))
    return chains


def schematic_segments(leaves, nets, ports):
    """Map each resistor chain's unordered ends to its segment lengths, ordered from the first end"""
    attached = defaultdict(lambda: {"resistors": [], "other": []})
    resistors = []
    for element in leaves:
        if element.model in RESISTOR_MODELS:
            resistors.append(element)
            for node in element.nodes[:2]:
                attached[node]["resistors"].append(element)
            attached[element.nodes[2]]["other"].append(element)
        else:
            for node in element.nodes:
                attached[node]["other"].append(element)
    chains = find_chains(resistors, attached, {port.lower() for port in ports})
    segments = {}
    for nodes, pieces in chains:
        lengths = [piece.number("l") for piece in pieces]
        key = frozenset((nodes[0], nodes[-1]))
        segments.setdefault(key, []).append((nodes[0], pieces[0], lengths))
    return segments


def merge_fingers(elements, log):
    groups = defaultdict(list)
    for element in elements:
        if element.model in MOS_MODELS:
            drain, gate, source, bulk = element.nodes
            others = []
            for key, value in sorted(element.params.items()):
                if key not in SUMMED:
                    number = NUMBER.match(value)
                    others.append((key, f"{parse_number(value, element.name):.9g}" if number else value))
            groups[(element.model, gate, bulk, frozenset((drain, source)), tuple(others))].append(element)

    replaced = {}
    for members in groups.values():
        first = members[0]
        if len(members) == 1:
            continue
        drain, gate, source, bulk = first.nodes
        totals = dict.fromkeys(SUMMED, 0.0)
        for element in members:
            swapped = element.nodes[0] != drain
            for key in SUMMED:
                if key == "ng":
                    totals[key] += element.number("ng", 1)
                    continue
                name = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(key, key) if swapped else key
                totals[key] += element.number(name, 0.0 if key != "w" else None)
        params = dict(first.params)
        for key in SUMMED:
            if key == "ng":
                params[key] = str(int(round(totals[key])))
            elif key == "w" or key in first.params or totals[key]:
                params[key] = format_number(totals[key])
        ordered = [key for key in ("w", "l", "ng", "ad", "as", "pd", "ps") if key in params]
        ordered += [key for key in params if key not in ordered]
        text = " ".join([first.name, *first.nodes, first.model] + [f"{key}={params[key]}" for key in ordered])
        replaced[id(first)] = text
        for element in members[1:]:
            replaced[id(element)] = None
        log(f"merged {len(members)} fingers of {first.model} into {first.name} "
            f"({drain} {gate} {source} {bulk}, w={params['w']} ng={params['ng']})")
    return replaced


def merge_resistors(elements, ports, schematic, log, parts=1):
    leaves, nets = schematic
    attached = defaultdict(lambda: {"resistors": [], "other": []})
    resistors = []
    for element in elements:
        if element.model in RESISTOR_MODELS:
            resistors.append(element)
            for node in element.nodes[:2]:
                attached[node.lower()]["resistors"].append(element)
            attached[element.nodes[2].lower()]["other"].append(element)
        elif element.model != "C":
            for node in element.nodes:
                attached[node.lower()]["other"].append(element)
    kept = nets | {port.lower() for port in ports}
    segments = schematic_segments(leaves, nets, ports)

    replaced, moves = {}, {}
    for nodes, pieces in find_chains(resistors, attached, kept):
        if len(pieces) == 1:
            continue
        left, right = nodes[0].lower(), nodes[-1].lower()
        if left not in nets or right not in nets:
            raise NetlistError(f"chain of {pieces[0].name} ends at {nodes[0]} and {nodes[-1]}, "
                               "which the schematic lacks")
        found = segments.get(frozenset((left, right)))
        if not found:
            raise NetlistError(f"no schematic resistor between {nodes[0]} and {nodes[-1]}")
        if len(found) > 1:
            raise NetlistError(f"more than one schematic resistor chain between {nodes[0]} and {nodes[-1]}")
        start, _, lengths = found[0]
        if start != left:
            lengths = lengths[::-1]

        # Cut the chain at the schematic's inner nodes, by length from the left end
        position = [0.0]
        for piece in pieces:
            position.append(position[-1] + piece.number("l"))
        total = position[-1]
        if abs(total - sum(lengths)) > SEGMENT_TOLERANCE * sum(lengths):
            raise NetlistError(f"pieces between {nodes[0]} and {nodes[-1]} sum to {format_number(total)}, "
                               f"the schematic to {format_number(sum(lengths))}")
        cuts = [0]
        target = 0.0
        for length in lengths[:-1]:
            target += length
            cut = min(range(1, len(nodes) - 1), key=lambda index: abs(position[index] - target))
            if abs(position[cut] - target) > SEGMENT_TOLERANCE * length or cut <= cuts[-1]:
                raise NetlistError(f"no node of the chain {nodes[0]} to {nodes[-1]} near "
                                   f"{format_number(target)} from {nodes[0]}")
            cuts.append(cut)
        cuts.append(len(nodes) - 1)

        # Keep inner nodes that split each segment into equal parts
        if parts > 1:
            finer = []
            for begin, end in zip(cuts, cuts[1:]):
                finer.append(begin)
                for part in range(1, parts):
                    target = position[begin] + (position[end] - position[begin]) * part / parts
                    cut = min(range(begin + 1, end), key=lambda index: abs(position[index] - target),
                              default=None)
                    if cut is not None and finer[-1] < cut:
                        finer.append(cut)
            cuts = finer + [len(nodes) - 1]

        for begin, end in zip(cuts, cuts[1:]):
            group = pieces[begin:end]
            first = group[0]
            length = position[end] - position[begin]
            for index in range(begin + 1, end):
                to_begin = position[index] - position[begin]
                to_end = position[end] - position[index]
                if abs(to_begin - to_end) <= 1e-9 * length:
                    moves[nodes[index].lower()] = [(nodes[begin], 0.5), (nodes[end], 0.5)]
                else:
                    moves[nodes[index].lower()] = [(nodes[begin] if to_begin < to_end else nodes[end], 1.0)]
            if len(group) == 1:
                continue
            params = dict(first.params)
            params["l"] = format_number(length)
            text = " ".join([first.name, nodes[begin], nodes[end], first.nodes[2], first.model]
                            + [f"{key}={value}" for key, value in params.items()])
            replaced[id(first)] = text
            for element in group[1:]:
                replaced[id(element)] = None
            log(f"merged {len(group)} {first.model} pieces into {first.name} "
                f"({nodes[begin]} to {nodes[end]}, l={params['l']})")
    return replaced, moves


def move_capacitors(elements, moves, log):
    replaced = {}
    moved = dropped = 0.0
    for element in elements:
        if element.model != "C":
            continue
        first, second = element.nodes
        if first.lower() not in moves and second.lower() not in moves:
            continue
        parts = []
        for node_a, share_a in moves.get(first.lower(), [(first, 1.0)]):
            for node_b, share_b in moves.get(second.lower(), [(second, 1.0)]):
                parts.append((node_a, node_b, element.value * share_a * share_b))
        lines = []
        for number, (node_a, node_b, value) in enumerate(parts):
            if node_a.lower() == node_b.lower():
                dropped += value
                continue
            moved += value
            name = element.name if len(parts) == 1 else f"{element.name}_{number}"
            lines.append(f"{name} {node_a} {node_b} {value:.6g}")
        replaced[id(element)] = "\n".join(lines) if lines else None
    log(f"moved {moved * 1e15:.3f} fF of wiring capacitance to kept nodes, "
        f"dropped {dropped * 1e15:.3f} fF that the merge shorted")
    return replaced


def two_terminal(element, first, second):
    """The capacitor or resistor element between two other nodes"""
    return Element(element.index, f"{element.name} {first} {second} {element.value:.6g}", element.name,
                   [first, second], element.model, value=element.value)


def join_floating(body, kept, log):
    """Join the nets that touch nothing but capacitors and a huge resistor to ground into one node"""
    touching = defaultdict(list)
    for element in body:
        if isinstance(element, Element):
            for node in element.nodes:
                touching[node.lower()].append(element)

    def holder(element, node):
        return (element.model == "R" and element.value >= FLOATING_OHM
                and {other.lower() for other in element.nodes} == {node, "0"})

    floating = {node for node, found in touching.items()
                if node not in kept and node != "0"
                and all(element.model == "C" or holder(element, node) for element in found)
                and any(holder(element, node) for element in found)}
    if not floating:
        return body
    out = []
    joined = dropped = 0.0
    holders = 0
    for element in body:
        if not isinstance(element, Element) or not any(node.lower() in floating for node in element.nodes):
            out.append(element)
            continue
        if element.model == "R":
            if holders == 0:
                out.append(two_terminal(element, FLOATING_NODE, "0"))
            holders += 1
            continue
        first, second = (FLOATING_NODE if node.lower() in floating else node for node in element.nodes)
        if first == second:
            dropped += element.value
            continue
        joined += element.value
        out.append(two_terminal(element, first, second))
    log(f"joined {len(floating)} floating nets into {FLOATING_NODE}, keeping {joined * 1e15:.3f} fF "
        f"and dropping {dropped * 1e15:.3f} fF between them")
    return out


def merge(extracted_text, schematic_text, log=print, source="extraction", schematic_source="schematic", parts=1):
    subckt, header, elements, footer = read_extraction(extracted_text, source)
    leaves, nets = read_schematic(schematic_text, schematic_source, subckt["name"])
    devices = [element for element in elements if isinstance(element, Element)]

    replaced = merge_fingers(devices, log)
    resistors, moves = merge_resistors(devices, subckt["ports"], (leaves, nets), log, parts)
    replaced.update(resistors)
    replaced.update(move_capacitors(devices, moves, log))

    # Write every other line as it was, in its own order
    out = header + [subckt["line"]]
    for element in elements:
        if not isinstance(element, Element):
            out.append(element)
        elif id(element) not in replaced:
            out.append(element.text)
        elif replaced[id(element)] is not None:
            out.append(replaced[id(element)])
    # Read the written lines once: the floating nets are joined and the devices counted on them
    body = [line if not line.strip() or line.startswith("*") else parse_element(number, line, "merged")
            for number, line in enumerate("\n".join(out[len(header) + 1:]).splitlines(), 1)]
    body = join_floating(body, nets | {port.lower() for port in subckt["ports"]}, log)
    after = defaultdict(int)
    for element in body:
        if isinstance(element, Element):
            after[element.model] += 1
    out = (out[:len(header) + 1] + [element.text if isinstance(element, Element) else element for element in body]
           + [subckt["ended"]] + footer)

    before = defaultdict(int)
    for element in devices:
        before[element.model] += 1
    capacitance = sum(element.value for element in devices if element.model == "C")
    log(f"capacitance {capacitance * 1e15:.3f} fF in the extraction")
    for model in sorted(before):
        log(f"{model}: {before[model]} -> {after[model]}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge parallel fingers and series resistor pieces "
                                     "of a flat extraction, keeping the schematic's nodes.")
    parser.add_argument("extracted")
    parser.add_argument("schematic")
    parser.add_argument("output")
    parser.add_argument("--parts", type=int, default=1, help="elements for each schematic resistor")
    args = parser.parse_args(argv)
    try:
        with open(args.extracted) as handle:
            extracted = handle.read()
        with open(args.schematic) as handle:
            schematic = handle.read()
        if args.parts < 1:
            raise NetlistError("--parts must be at least 1")
        text = merge(extracted, schematic, source=args.extracted, schematic_source=args.schematic,
                     parts=args.parts)
    except (OSError, NetlistError) as error:
        print(f"merge_extracted: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
