"""Layout of srx_slicer from the kit's PCells, written to build/layout/srx_slicer.gds."""

from pcells import PITCH, Drawing, above, below

# one line a schematic device: kind, finger width and length in um, drain, gate, source
DEVICES = {
    "xmcn": ("nmos", 0.5, 0.13, "clkn", "SCLK", "VSS"),
    "xmcp": ("pmos", 1.0, 0.13, "clkn", "SCLK", "VDD"),
    "xmt": ("pmos", 0.6, 2.0, "tail", "clkn", "VDD"),
    "xmio1": ("pmos", 2.0, 0.5, "xo", "EDO", "tail"),
    "xmio2": ("pmos", 2.0, 0.5, "xo", "EDO", "tail"),
    "xmio3": ("pmos", 2.0, 0.5, "xo", "EDO", "tail"),
    "xmio4": ("pmos", 2.0, 0.5, "xo", "EDO", "tail"),
    "xmio5": ("pmos", 2.0, 0.5, "xo", "EDO", "tail"),
    "xmio6": ("pmos", 2.0, 0.5, "xo", "EDO", "tail"),
    "xmir1": ("pmos", 2.0, 0.5, "xr", "EDR", "tail"),
    "xmir2": ("pmos", 2.0, 0.5, "xr", "EDR", "tail"),
    "xmdi1": ("pmos", 2.0, 0.5, "VDD", "VDD", "VDD"),
    "xmdi2": ("pmos", 2.0, 0.5, "VDD", "VDD", "VDD"),
    "xmlo": ("pmos", 1.0, 0.13, "outo", "outr", "xo"),
    "xmlr": ("pmos", 1.0, 0.13, "outr", "outo", "xr"),
    "xmno": ("nmos", 0.5, 0.13, "outo", "outr", "VSS"),
    "xmnr": ("nmos", 0.5, 0.13, "outr", "outo", "VSS"),
    "xmrxo": ("nmos", 0.3, 0.13, "xo", "clkn", "VSS"),
    "xmrxr": ("nmos", 0.3, 0.13, "xr", "clkn", "VSS"),
    "xmroo": ("nmos", 0.3, 0.13, "outo", "clkn", "VSS"),
    "xmror": ("nmos", 0.3, 0.13, "outr", "clkn", "VSS"),
    "xmson": ("nmos", 0.3, 0.13, "setn", "outr", "VSS"),
    "xmsop": ("pmos", 0.6, 0.13, "setn", "outr", "VDD"),
    "xmron": ("nmos", 0.3, 0.13, "resetn", "outo", "VSS"),
    "xmrop": ("pmos", 0.6, 0.13, "resetn", "outo", "VDD"),
    "xmq1": ("nmos", 0.6, 0.13, "q", "setn", "qa"),
    "xmq2": ("nmos", 0.6, 0.13, "qa", "qn", "VSS"),
    "xmq3": ("pmos", 0.6, 0.13, "q", "setn", "VDD"),
    "xmq4": ("pmos", 0.6, 0.13, "q", "qn", "VDD"),
    "xmqn1": ("nmos", 0.6, 0.13, "qn", "resetn", "qb"),
    "xmqn2": ("nmos", 0.6, 0.13, "qb", "q", "VSS"),
    "xmqn3": ("pmos", 0.6, 0.13, "qn", "resetn", "VDD"),
    "xmqn4": ("pmos", 0.6, 0.13, "qn", "q", "VDD"),
    "xmdn": ("nmos", 0.6, 0.13, "DOUT", "qn", "VSS"),
    "xmdp": ("pmos", 1.2, 0.13, "DOUT", "qn", "VDD"),
}

# rows from the bottom, each mirrored about x = 0; the SR latch's halves sit on the sides of the inputs
# that drive them, so setn and resetn load outr and outo alike
ROWS = [
    ("nmos", ["xmdn", "xmqn2", "xmqn1", "xmron", "xmroo", "xmrxo", "xmno",
              "xmnr", "xmrxr", "xmror", "xmson", "xmq1", "xmq2", "xmcn"]),
    ("latch", ["xmdp", "xmqn4", "xmqn3", "xmrop", "xmlo", "xmt", "xmlr", "xmsop", "xmq3", "xmq4", "xmcp"]),
    ("pair", ["xmdi1", "xmio1", "xmio2", "xmir1", "xmio3", "xmio4", "xmir2", "xmio5", "xmio6", "xmdi2"]),
]
# M2 tracks, nearest the devices first, mirrored nets ordered alike about the latch's middle. The clock
# lines stay clear of the latch nodes, because clkn kicks them below VSS at the strobe.
ORDER = ["xo", "xr", "VSS", "VDD", "tail", "qn", "resetn", "outo", "outr", "setn", "q", "EDO", "EDR", "qa", "qb",
         "DOUT", "SCLK", "clkn"]
MIRRORED = [("xo", "xr"), ("outo", "outr"), ("resetn", "setn"), ("qn", "q")]
PORTS = ["EDO", "EDR", "SCLK", "DOUT", "VDD", "VSS"]
GAP = 0.9                 # Activ to Activ between devices in a row
PAIR_GAP = 0.7
COLUMN_PITCH = 1.5        # M3 columns
ROW_GAP = 1.4             # between one row's gate tracks and the next row's drain tracks
TAP = 1.0                 # tap width
TAP_LENGTH = 0.6          # and length, which keeps an ntap's buried layer 1 um wide

drawing = Drawing("srx_slicer")
box, hline, vline, label, stack = drawing.box, drawing.hline, drawing.vline, drawing.label, drawing.stack
place, drop, rise, ptap, ntap = drawing.place, drawing.drop, drawing.rise, drawing.ptap, drawing.ntap


def unit(name):
    kind, width, length = DEVICES[name][:3]
    return drawing.device(width, length, 1, kind)


def nets_of(names, terminal):
    found = set()
    for name in names:
        drain, gate, source = DEVICES[name][3:]
        found |= {gate} if terminal == "gate" else {drain, source}
    return sorted(found, key=ORDER.index)


# rows and their tracks
tracks = {}               # (row, "sd" or "gate") -> {net: y}
placed = {}
y0 = 0.0
for number, (row, names) in enumerate(ROWS):
    sd_nets = nets_of(names, "sd")
    if number:
        y0 += ROW_GAP + 0.55 + PITCH * (len(sd_nets) - 1)
    height = max(unit(name).width for name in names)
    gap = PAIR_GAP if row == "pair" else GAP
    widths = [unit(name).stripes[-1] + 0.15 for name in names]
    starts, x = [], 0.0
    for width in widths:
        starts.append(x)
        x += width + gap
    # the pair row centred, the latch rows with their mirrored pairs about x = 0
    if row == "pair":
        shift = -(x - gap) / 2
    elif row == "nmos":
        left, right = names.index("xmno"), names.index("xmnr")
        shift = -(starts[left] + starts[right] + widths[right]) / 2
    else:
        middle = names.index("xmt")
        shift = -(starts[middle] + widths[middle] / 2)
    for name, start in zip(names, starts):
        placed[name] = place(unit(name), start + shift, y0)
    tracks[row, "sd"] = {net: below(y0, level) for level, net in enumerate(sd_nets)}
    gate_nets = nets_of(names, "gate")
    tracks[row, "gate"] = {net: above(y0, height, level) for level, net in enumerate(gate_nets)}
    y0 = above(y0, height, len(gate_nets) - 1)

# pins on tracks: (row, side, net) -> x of every drop or rise
pins = {}
for row, names in ROWS:
    for name in names:
        device = placed[name]
        drain, gate, source = DEVICES[name][3:]
        # right of the axis the drain takes the left stripe, so that mirrored devices are wired as mirror images
        order = ((0, drain), (1, source)) if device.gate_x > 0.01 else ((0, source), (1, drain))
        for stripe, net in order:
            drop(device, stripe, tracks[row, "sd"][net])
            pins.setdefault((row, "sd", net), []).append(device.stripes[stripe])
        rise(device, tracks[row, "gate"][gate])
        pins.setdefault((row, "gate", gate), []).append(device.gate_x)

# M3 columns for nets on more than one track, mirrored nets at mirrored places
spans = {}
for (row, side, net), xs in pins.items():
    spans.setdefault(net, []).append((row, side, xs))
wanted = {net: sorted(x for _, _, xs in found for x in xs) for net, found in spans.items()
          if len(found) > 1 or net in PORTS}
columns = {}


def free(x):
    return all(abs(x - other) >= COLUMN_PITCH for other in columns.values())


for first, second in MIRRORED:
    reach = (abs(wanted[first][len(wanted[first]) // 2]) + abs(wanted[second][len(wanted[second]) // 2])) / 2
    reach = max(reach, COLUMN_PITCH / 2)
    while not (free(-reach) and free(reach)):
        reach += 0.1
    columns[first], columns[second] = -reach, reach
clock_x = max(placed["xmcn"].right, placed["xmcp"].right) + 1.0
for net in sorted(wanted, key=ORDER.index):
    if net in columns:
        continue
    xs = wanted[net]
    # the clock columns at the clock inverter's end, clear of the latch
    x = clock_x + COLUMN_PITCH * ("SCLK", "clkn").index(net) if net in ("SCLK", "clkn") else xs[len(xs) // 2]
    step = 0.1
    while not free(x):
        x += step
        step = -step + (0.1 if step < 0 else -0.1)
    columns[net] = x

# tracks out to their pins and columns, vias onto the columns
for (row, side, net), xs in pins.items():
    y = tracks[row, side][net]
    reach = xs + ([columns[net]] if net in columns else [])
    hline("M2", min(reach) - 0.145, max(reach) + 0.145, y)
    if net in columns:
        stack(columns[net], y, "M2", "M3")
for net, x in columns.items():
    ys = [tracks[row, side][net] for row, side, _ in spans[net]]
    low, high = min(ys) - 0.2, max(ys) + 0.2
    if high - low < 0.6:
        low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
    vline("M3", x, low, high)

# substrate and well ties on the VSS and VDD tracks, beyond both ends of each row
edges = {}
for row, names in ROWS:
    devices = [placed[name] for name in names]
    edges[row] = (min(device.x for device in devices), max(device.right for device in devices))
for row, side in (("nmos", "sd"), ("latch", "sd"), ("pair", "gate")):
    for net, tie in (("VSS", ptap), ("VDD", ntap)):
        if net not in tracks[row, side]:
            continue
        y = tracks[row, side][net]
        for x in (edges[row][0] - 1.6, edges[row][1] + 1.6):
            tie(x, y, TAP, TAP_LENGTH)
            stack(x, y, "M1", "M2")
            hline("M2", min(x, edges[row][0]), max(x, edges[row][1]), y)

# one NWell over both PMOS rows with their tracks and ties
latch_low = min(tracks["latch", "sd"].values()) - 0.8
pair_high = max(tracks["pair", "gate"].values()) + 0.8
west = min(edges["latch"][0], edges["pair"][0]) - 1.6 - TAP / 2 - 0.6
east = max(edges["latch"][1], edges["pair"][1]) + 1.6 + TAP / 2 + 0.6
box("NWell", west, latch_low, east, pair_high)

# ports
for net in PORTS:
    if net in columns:
        ys = [tracks[row, side][net] for row, side, _ in spans[net]]
        label("M3", net, columns[net], (min(ys) + max(ys)) / 2)
    else:
        row, side, xs = spans[net][0]
        label("M2", net, sorted(xs)[len(xs) // 2], tracks[row, side][net])


if __name__ == "__main__":
    drawing.write()
