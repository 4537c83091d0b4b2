"""Merge the drawn units of a block's Magic netlist into one device per set of parallel units."""

import sys
from collections import defaultdict
from pathlib import Path

FOLDER = Path("build/extracted")
FLOATING = 1e12
SHARED = ("as", "ad", "ps", "pd", "m", "w", "l")


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters(words):
    values = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"not a parameter: {word}")
        values[name.lower()] = value
    return values


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def parse(text):
    lines = logical_lines(text)
    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1 or not lines[-1].lower().startswith(".ends"):
        raise NetlistError("expected one .subckt ... .ends")
    ports = header[0].split()[2:]
    mos, passives, resistors, capacitors = [], [], [], []
    for line in lines:
        words = line.split()
        kind = words[0][0].lower()
        if words[0].lower() in (".subckt", ".ends"):
            continue
        if kind == "x" and len(words) >= 6 and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            mos.append((words[5], words[1:5], parameters(words[6:])))
        elif kind == "x" and len(words) >= 4 and words[3] in ("cap_cmim", "dantenna"):
            passives.append((words, 2))
        elif kind == "x" and len(words) >= 5 and words[4] == "rppd":
            passives.append((words, 3))
        elif kind == "r" and len(words) >= 4 and number(words[3]) >= FLOATING:
            # Magic ties a floating net to ground through a huge resistor, which is no piece of a net
            passives.append((words, 2))
        elif kind == "r" and len(words) >= 4:
            resistors.append(words[1:3])
        elif kind == "c" and len(words) >= 4:
            capacitors.append((words[0], words[1], words[2], " ".join(words[3:])))
        else:
            raise NetlistError(f"unexpected line: {line}")
    return header[0], ports, mos, passives, resistors, capacitors


def collapse(ports, resistors, nodes):
    """Join the pieces of each net that Magic split with resistors, and name each net."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b in resistors:
        parent[find(a)] = find(b)
    groups = defaultdict(list)
    for node in set(nodes) | set(ports):
        groups[find(node)].append(node)

    names, taken = {}, set()
    for members in groups.values():
        port = [node for node in members if node in ports]
        if len(port) > 1:
            raise NetlistError(f"ports {port} are one net")
        name = port[0] if port else min(members, key=len).split("__")[0]
        while name in taken:
            name += "_"
        taken.add(name)
        for node in members:
            names[node] = name
    return names


def merge(text):
    header, ports, mos, passives, resistors, capacitors = parse(text)
    nodes = [node for _, terminals, _ in mos for node in terminals]
    nodes += [node for words, count in passives for node in words[1:1 + count]]
    nodes += [node for _, a, b, _ in capacitors for node in (a, b)]
    nodes += [node for pair in resistors for node in pair]
    names = collapse(ports, resistors, nodes)

    groups = defaultdict(list)
    dropped = 0
    for model, terminals, values in mos:
        drain, gate, source, bulk = (names[node] for node in terminals)
        if drain == source == gate:
            dropped += 1
            continue
        if source < drain:
            drain, source = source, drain
            values = dict(values, **{"as": values["ad"], "ad": values["as"],
                                     "ps": values["pd"], "pd": values["ps"]})
        # the rest, such as pre_layout=0 that leaves the wiring's overlap and fringe to the extraction, goes
        # through as Magic wrote it
        rest = tuple(sorted((name, value) for name, value in values.items() if name not in SHARED))
        key = (model, drain, gate, source, bulk, values["l"], values["w"], rest)
        groups[key].append(values)

    cell = header.split()[1]
    out = [f"* {cell}, Magic's extraction with parallel units merged and shorted dummies dropped",
           header]
    for count, (key, members) in enumerate(sorted(groups.items())):
        model, drain, gate, source, bulk, length, width, rest = key
        copies = sum(int(values.get("m", "1")) for values in members)
        shares = []
        for name in ("as", "ad", "ps", "pd"):
            total = sum(number(values[name]) * int(values.get("m", "1")) for values in members)
            shares.append(f"{name}={total / copies:.6g}")
        extra = "".join(f" {name}={value}" for name, value in rest)
        out.append(f"X{count} {drain} {gate} {source} {bulk} {model} w={width} l={length} "
                   f"{' '.join(shares)} m={copies}{extra}")
    for count, (words, terminals) in enumerate(passives):
        name = words[0] if words[0][0].lower() == "r" else f"XP{count}"
        out.append(" ".join([name] + [names[node] for node in words[1:1 + terminals]] + words[1 + terminals:]))
    for name, a, b, value in capacitors:
        out.append(f"{name} {names[a]} {names[b]} {value}")
    out.append(f".ends {cell}")
    summary = {"mos_in": len(mos), "mos_out": len(groups), "dummies": dropped,
               "mim": sum(words[3] == "cap_cmim" for words, _ in passives), "capacitors": len(capacitors), "resistors": len(resistors)}
    return "\n".join(out) + "\n", summary


def main(cell="srx_core", source=None, target=None):
    source = source or FOLDER / f"{cell}.spice"
    target = target or FOLDER / f"{cell}_merged.spice"
    try:
        text, summary = merge(Path(source).read_text())
    except (OSError, NetlistError, KeyError, ValueError) as error:
        print(f"merge_extracted: {error}", file=sys.stderr)
        return 1
    Path(target).write_text(text)
    print(f"{summary['mos_in']} MOS in, {summary['mos_out']} out ({summary['dummies']} shorted dummies "
          f"dropped), {summary['mim']} MIM, {summary['capacitors']} capacitors kept, "
          f"{summary['resistors']} resistors shorted, written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:4]))
