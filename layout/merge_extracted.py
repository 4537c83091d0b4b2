"""Merge the drawn units of Magic's srx_core netlist into one device per set of parallel units."""

import sys
from collections import defaultdict
from pathlib import Path

SOURCE = Path("build/extracted/srx_core.spice")
TARGET = Path("build/extracted/srx_core_merged.spice")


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
    mos, mims, resistors, capacitors = [], [], [], []
    for line in lines:
        words = line.split()
        kind = words[0][0].lower()
        if words[0].lower() in (".subckt", ".ends"):
            continue
        if kind == "x" and len(words) >= 6 and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            mos.append((words[5], words[1:5], parameters(words[6:])))
        elif kind == "x" and len(words) >= 4 and words[3] == "cap_cmim":
            mims.append(line)
        elif kind == "r" and len(words) >= 4:
            resistors.append(words[1:3])
        elif kind == "c" and len(words) >= 4:
            capacitors.append((words[0], words[1], words[2], " ".join(words[3:])))
        else:
            raise NetlistError(f"unexpected line: {line}")
    return header[0], ports, mos, mims, resistors, capacitors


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
    header, ports, mos, mims, resistors, capacitors = parse(text)
    nodes = [node for _, terminals, _ in mos for node in terminals]
    nodes += [node for line in mims for node in line.split()[1:3]]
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
        key = (model, drain, gate, source, bulk, values["l"], values["w"])
        groups[key].append(values)

    out = [f"* srx_core, Magic's extraction with parallel units merged and shorted dummies dropped",
           header]
    for count, (key, members) in enumerate(sorted(groups.items())):
        model, drain, gate, source, bulk, length, width = key
        copies = sum(int(values.get("m", "1")) for values in members)
        shares = []
        for name in ("as", "ad", "ps", "pd"):
            total = sum(number(values[name]) * int(values.get("m", "1")) for values in members)
            shares.append(f"{name}={total / copies:.6g}")
        out.append(f"X{count} {drain} {gate} {source} {bulk} {model} w={width} l={length} "
                   f"{' '.join(shares)} m={copies}")
    for count, line in enumerate(mims):
        words = line.split()
        out.append(" ".join([f"XC{count}", names[words[1]], names[words[2]]] + words[3:]))
    for name, a, b, value in capacitors:
        out.append(f"{name} {names[a]} {names[b]} {value}")
    out.append(".ends srx_core")
    summary = {"mos_in": len(mos), "mos_out": len(groups), "dummies": dropped,
               "mim": len(mims), "capacitors": len(capacitors), "resistors": len(resistors)}
    return "\n".join(out) + "\n", summary


def main(source=SOURCE, target=TARGET):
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
    sys.exit(main(*sys.argv[1:3]))
