"""Layout of srx_core from the kit's PCells, written to build/layout/srx_core.gds."""

import math

from pcells import PITCH, Drawing, above, below

# sizes: finger width w and length l in um, and fingers (units for the DAC sources and bank MIMs)
SIZES = {
    "xmp": (3.0, 0.13, 4),       # and xmn, one unit a finger
    "xcgp": (10.0, 0.5, 24),    # and xcgn
    "xcfix": (17.2, 17.2, 1),
    "xcb3": (5.7, 5.7, 8),      # unit MIMs a side
    "xcb2": (5.7, 5.7, 4),
    "xcb1": (5.7, 5.7, 2),
    "xcb0": (5.7, 5.7, 1),
    "xsb3": (8.0, 0.13, 8),
    "xsb2": (8.0, 0.13, 4),
    "xsb1": (8.0, 0.13, 2),
    "xsb0": (8.0, 0.13, 1),
    "xpb3": (4.0, 0.13, 1),     # and its twin on the other side
    "xpb2": (2.0, 0.13, 1),
    "xpb1": (1.0, 0.13, 1),
    "xpb0": (0.5, 0.13, 1),
    "xdp": (6.0, 1.0, 10),
    "xdg4": (6.0, 1.0, 16),
    "xdg3": (6.0, 1.0, 8),
    "xdg2": (6.0, 1.0, 4),
    "xdg1": (6.0, 1.0, 2),
    "xdg0": (6.0, 1.0, 1),
    "xsp": (2.0, 0.13, 10),
    "xsg4": (2.0, 0.13, 16),
    "xsg3": (2.0, 0.13, 8),
    "xsg2": (2.0, 0.13, 4),
    "xsg1": (2.0, 0.13, 2),
    "xsg0": (2.0, 0.13, 1),
}

# DAC bits: source units, switch, switch gate
DAC = {"dacp": ("xdp", "xsp", "DP"), "dac4": ("xdg4", "xsg4", "DG4"), "dac3": ("xdg3", "xsg3", "DG3"),
       "dac2": ("xdg2", "xsg2", "DG2"), "dac1": ("xdg1", "xsg1", "DG1"), "dac0": ("xdg0", "xsg0", "DG0")}
DAC_COLUMNS = 8           # inner columns, inside the dummy ring
RAIL_WIDTH = 1.2          # VSS rail under each DAC row, Metal1

drawing = Drawing("srx_core")
box, hline, vline, label, stack = drawing.box, drawing.hline, drawing.vline, drawing.label, drawing.stack
place, drop, rise, ptap, mim = drawing.place, drawing.drop, drawing.rise, drawing.ptap, drawing.mim
device = drawing.device


# DAC array
def dac_grid(columns, counts):
    """Common-centroid placement: bits take point-symmetric slot pairs, nearest the centre first."""
    singles = [name for name, count in counts.items() if count % 2]
    pairs_needed = {name: count // 2 for name, count in counts.items()}
    slot_count = 2 * (sum(pairs_needed.values()) + (len(singles) + 1) // 2)
    rows = math.ceil(slot_count / columns)
    if rows * columns % 2:
        rows += 1
    cx, cy = (columns - 1) / 2, (rows - 1) / 2
    slots = sorted(((c, r) for c in range(columns) for r in range(rows)),
                   key=lambda s: ((s[0] - cx) ** 2 + (s[1] - cy) ** 2, s[1], s[0]))
    pairs, seen = [], set()
    for slot in slots:
        if slot in seen:
            continue
        partner = (columns - 1 - slot[0], rows - 1 - slot[1])
        seen |= {slot, partner}
        pairs.append((slot, partner))

    grid = {}
    queue = list(pairs)
    for first in range(0, len(singles), 2):
        slot, partner = queue.pop(0)
        grid[slot] = singles[first]
        grid[partner] = singles[first + 1] if first + 1 < len(singles) else None
    left = dict(pairs_needed)
    for slot, partner in queue:
        open_bits = [name for name in counts if left[name]]
        if not open_bits:
            grid[slot] = grid[partner] = None
            continue
        name = max(open_bits, key=lambda n: (left[n] / pairs_needed[n], pairs_needed[n]))
        grid[slot] = grid[partner] = name
        left[name] -= 1
    return rows, grid


unit_sizes = {SIZES[source][:2] for source, _, _ in DAC.values()}
if len(unit_sizes) != 1:
    raise SystemExit(f"DAC source units differ in size: {sorted(unit_sizes)}")
(unit_w, unit_l), = unit_sizes
inner_rows, grid = dac_grid(DAC_COLUMNS, {name: SIZES[source][2] for name, (source, _, _) in DAC.items()})
columns, rows = DAC_COLUMNS + 2, inner_rows + 2
unit = device(unit_w, unit_l, 1)
unit_pitch, row_pitch = unit.stripes[-1] + 0.15 + 0.72, unit_w + 2.5
array_left = -columns * unit_pitch / 2
nets = list(DAC)
drain_y = {name: 0.6 + PITCH * number for number, name in enumerate(nets)}
x_vbd = 0.0
x_vss = 8.5

units = {}
for row in range(rows):
    y0 = 2.0 + row * row_pitch
    rail_y = y0 - 1.0
    bar_y = y0 + unit_w + 0.335
    for column in range(columns):
        x = array_left + column * unit_pitch + 0.36
        placed = place(unit, x, y0)
        inner = 0 < row < rows - 1 and 0 < column < columns - 1
        net = grid.get((column - 1, row - 1)) if inner else None
        units[(column, row)] = (placed, net)

        # source into the rail
        source = placed.stripes[0]
        box("M1", source - 0.08, rail_y, source + 0.08, y0 + 0.2)

        drain = placed.stripes[1]
        if net is None:
            # dummy: drain into the rail, gate tied to the source above the device
            box("M1", drain - 0.08, rail_y, drain + 0.08, y0 + 0.2)
            box("M1", source - 0.08, y0 + unit_w - 0.2, source + 0.08, bar_y + 0.145)
            box("M1", source - 0.08, bar_y - 0.145, placed.bar[1], bar_y + 0.145)
        else:
            stack(drain, y0 + drain_y[net], "M1", "M2")
            stack(placed.gate_x, bar_y, "M1", "M2")

    # rail with its substrate tap
    box("M1", array_left - 0.6, rail_y - RAIL_WIDTH / 2, -array_left + 0.6, rail_y + RAIL_WIDTH / 2)
    ptap(0.0, rail_y, columns * unit_pitch, 0.5)
    for x in (-x_vss, x_vss):
        stack(x, rail_y, "M1", "M3", columns=2, rows=2)

    if 0 < row < rows - 1:
        first = units[(1, row)][0]
        last = units[(columns - 2, row)][0]
        hline("M2", first.gate_x - 0.3, last.gate_x + 0.3, bar_y)
        stack(x_vbd, bar_y, "M2", "M3")

array_top = 2.0 + (rows - 1) * row_pitch + unit_w + 0.48

# DAC switches, above the array
y_switch = array_top + 2.0
order = ["dac4", "dac2", "dacp", "dac0", "dac1", "dac3"]
switch_devices = {name: device(*SIZES[DAC[name][1]]) for name in order}
widths = {name: dev.stripes[-1] + 0.15 for name, dev in switch_devices.items()}
gap = 1.2
x = -(sum(widths.values()) + gap * (len(order) - 1)) / 2
switches = {}
for name in order:
    switches[name] = place(switch_devices[name], x, y_switch)
    x += widths[name] + gap

trunk_x = {}
tail_line = below(y_switch, 0)
source_line = below(y_switch, 1)
gate_line = above(y_switch, max(dev.width for dev in switch_devices.values()), 0)
for name, placed in switches.items():
    for number in range(len(placed.stripes)):
        drop(placed, number, source_line if number % 2 == 0 else tail_line)
    sources = placed.stripes[::2]
    hline("M2", sources[0] - 0.145, sources[-1] + 0.145, source_line)
    rise(placed, gate_line)
    hline("M2", placed.gate_x - 0.2, placed.gate_x + 0.2, gate_line)
    label("M2", DAC[name][2], placed.gate_x, gate_line)
    # a trunk on a source stripe clear of the VSS trunks and of x = 0
    candidates = sorted(sources, key=lambda s: abs(s - (sources[0] + sources[-1]) / 2))
    trunk_x[name] = next(s for s in candidates
                         if abs(abs(s) - x_vss) > 0.8 and abs(s - x_vbd) > 0.8)
all_stripes = [s for placed in switches.values() for s in placed.stripes]
hline("M2", min(all_stripes) - 0.145, max(all_stripes) + 0.145, tail_line)

# drain lines of the array and their trunks
line_left = min(array_left, min(trunk_x.values()) - 0.5)
line_right = max(-array_left, max(trunk_x.values()) + 0.5)
for row in range(1, rows - 1):
    y0 = 2.0 + row * row_pitch
    for name in nets:
        hline("M2", line_left, line_right, y0 + drain_y[name])
        stack(trunk_x[name], y0 + drain_y[name], "M2", "M3")
for name in nets:
    first_line = 2.0 + row_pitch + drain_y[name]
    vline("M3", trunk_x[name], first_line - 0.2, source_line + 0.2)
    stack(trunk_x[name], source_line, "M2", "M3")
vline("M3", x_vbd, 2.0 + row_pitch + unit_w + 0.1, 2.0 + (rows - 2) * row_pitch + unit_w + 0.6)
label("M3", "VBD", x_vbd, 2.0 + row_pitch + unit_w + 0.335)

# pair and gate capacitors
y_pair = gate_line + 6.0
pair_w, pair_l, pair_fingers = SIZES["xmp"]
pattern = "d" + "pnnp" * (pair_fingers // 2) + "pn" * (pair_fingers % 2) + "d"
pair_unit = device(pair_w, pair_l, 1)
pair_pitch = 1.6
pair_left = -len(pattern) * pair_pitch / 2
# The output trunks clear the pair, the VSS trunks and the fixed MIM (TopMetal1 space 1.64 um).
# A narrow pair alone would put them on top of the VSS trunks.
x_out = max(-pair_left + 1.0, x_vss + 1.2, SIZES["xcfix"][0] / 2 + 3.0)
cap = device(*SIZES["xcgp"])
cap_width = cap.stripes[-1] + 0.15
height = max(pair_w, cap.width)
line = {"TAIL": below(y_pair, 0), "OUTP": below(y_pair, 1), "OUTN": below(y_pair, 2),
        "VSS": below(y_pair, 3)}
gate = {"OUTP": above(y_pair, height, 0), "OUTN": above(y_pair, height, 1),
        "VSS": above(y_pair, height, 2)}

pair = []
for number, kind in enumerate(pattern):
    placed = place(pair_unit, pair_left + number * pair_pitch + 0.3, y_pair)
    drain_net, gate_net = {"p": ("OUTP", "OUTN"), "n": ("OUTN", "OUTP"), "d": ("VSS", "VSS")}[kind]
    drop(placed, 0, line["TAIL"] if kind != "d" else line["VSS"])
    drop(placed, 1, line[drain_net])
    rise(placed, gate[gate_net])
    pair.append(placed)

cap_p = place(cap, -x_out - 1.0 - cap_width, y_pair)
cap_n = place(cap, x_out + 1.0, y_pair)
for placed, gate_net in ((cap_p, "OUTP"), (cap_n, "OUTN")):
    for number in range(len(placed.stripes)):
        drop(placed, number, line["TAIL"])
    rise(placed, gate[gate_net])

outer = x_out + 1.0 + cap_width + 1.5
hline("M2", -outer + 0.5, outer - 0.5, line["TAIL"])
hline("M2", -x_out - 0.3, pair[-2].stripes[1] + 0.145, line["OUTP"])
hline("M2", pair[1].stripes[1] - 0.145, x_out + 0.3, line["OUTN"])
hline("M2", -outer, outer, line["VSS"])
hline("M2", cap_p.gate_x - 0.2, pair[-2].gate_x + 0.2, gate["OUTP"])
hline("M2", pair[1].gate_x - 0.2, cap_n.gate_x + 0.2, gate["OUTN"])
hline("M2", min(pair[0].gate_x - 0.2, -x_vss - 0.3), max(pair[-1].gate_x + 0.2, x_vss + 0.3),
      gate["VSS"])
for side in (-1, 1):
    ptap(side * outer, line["VSS"] + 0.6, 1.0, 1.6)
    stack(side * outer, line["VSS"], "M1", "M2")

# tail trunk, from the pair down to the switches
vline("M3", 0.0, tail_line - 0.3, line["TAIL"] + 0.3, width=1.0)
stack(0.0, tail_line, "M2", "M3", columns=3)
stack(0.0, line["TAIL"], "M2", "M3", columns=3)
label("M3", "TAIL", 0.0, (tail_line + line["TAIL"]) / 2)

# outputs: M3 at the pair, TopMetal1 trunks up through the bank
tank_bottom = gate["VSS"] + 1.6
for side, net in ((-1, "OUTP"), (1, "OUTN")):
    x = side * x_out
    vline("M3", x, line[net] - 0.3, tank_bottom + 0.5, width=0.6)
    stack(x, line[net], "M2", "M3")
    stack(x, gate[net], "M2", "M3")
    stack(x, tank_bottom, "M3", "TM1", columns=2, rows=2)
    label("M3", net, x, (line[net] + gate[net]) / 2)

# switched bank, bit 3 lowest, switches on the tank axis
bank_mim = SIZES["xcb0"][0]
mim_pitch = bank_mim + 1.2
mim_start = x_out + 2.0
band = tank_bottom + 2.0
bank_rows = []
for bit in (3, 2, 1, 0):
    units_a_side = SIZES[f"xcb{bit}"][2]
    per_row = min(units_a_side, 4)
    mim_rows = math.ceil(units_a_side / per_row)
    switch = device(*SIZES[f"xsb{bit}"])
    y0 = band + 2.0
    sw = place(switch, -(switch.stripes[-1] + 0.15) / 2, y0)
    pull = device(*SIZES[f"xpb{bit}"])
    pull_p = place(pull, sw.x - 1.2 - pull.stripes[-1] - 0.15, y0)
    pull_n = place(pull, sw.right + 0.15 + 1.2, y0)
    node_p, node_n, vss = below(y0, 0), below(y0, 1), below(y0, 2)
    gate_y = above(y0, max(switch.width, pull.width), 0)

    for number in range(len(sw.stripes)):
        drop(sw, number, node_p if number % 2 == 0 else node_n)
    drop(pull_p, 0, vss)
    drop(pull_p, 1, node_p)
    drop(pull_n, 0, node_n)
    drop(pull_n, 1, vss)
    for placed in (sw, pull_p, pull_n):
        rise(placed, gate_y)
    hline("M2", pull_p.gate_x - 0.2, pull_n.gate_x + 0.2, gate_y)
    label("M2", f"B{bit}", sw.gate_x, gate_y)
    hline("M2", -mim_start + 1.0, sw.stripes[-1 if len(sw.stripes) % 2 else -2] + 0.145, node_p)
    hline("M2", sw.stripes[1] - 0.145, mim_start - 1.0, node_n)
    hline("M2", -x_vss, pull_p.stripes[0] + 0.145, vss)
    hline("M2", pull_n.stripes[1] - 0.145, x_vss, vss)

    # unit MIMs, mirrored about the axis
    mim_y = band + 0.6
    for side, node_y in ((-1, node_p), (1, node_n)):
        for number in range(units_a_side):
            column, mim_row = number % per_row, number // per_row
            inner = mim_start + column * mim_pitch
            x = inner if side > 0 else -inner - bank_mim
            mim(x, mim_y + mim_row * mim_pitch, bank_mim)
        # bottom plate down to its switch node
        stack(side * (mim_start - 1.0), node_y, "M2", "M5")
        box("M5", side * (mim_start - 1.3), node_y - 0.3, side * (mim_start - 0.3), node_y + 0.3)
        # top plates to the output trunk
        for mim_row in range(mim_rows):
            y = mim_y + mim_row * mim_pitch
            across = min(per_row, units_a_side - mim_row * per_row)
            far = mim_start + (across - 1) * mim_pitch + bank_mim - 0.33
            box("TM1", side * (x_out - 1.0), y + 0.33, side * far, y + bank_mim - 0.33)
    for side in (-1, 1):
        ptap(side * x_vss, y0 + 2.5, 1.0, 1.0)
        stack(side * x_vss, y0 + 2.5, "M1", "M3")
        stack(side * x_vss, vss, "M2", "M3")
    top_of_band = max(gate_y + 0.5, mim_y + mim_rows * mim_pitch - 0.6)
    band = top_of_band + 1.0

# fixed MIM: top plate OUTP, bottom plate OUTN
fixed_y = band + 0.6
fixed_mim = SIZES["xcfix"][0]
mim(-fixed_mim / 2, fixed_y, fixed_mim)
box("TM1", -(x_out - 1.0), fixed_y + 0.33, -fixed_mim / 2 + 1.0, fixed_y + 4.0)
stack(x_out, fixed_y + 2.0, "M5", "TM1", columns=2, rows=2)
box("M5", fixed_mim / 2, fixed_y + 1.0, x_out, fixed_y + 3.0)
for side in (-1, 1):
    vline("TM1", side * x_out, tank_bottom - 1.0, fixed_y + 4.0, width=2.0)

# VSS trunks, bottom rail to the top bank band
bottom_rail = 2.0 - 1.0
for side in (-1, 1):
    x = side * x_vss
    vline("M3", x, bottom_rail - 0.5, band - 1.0, width=0.6)
    stack(x, line["VSS"], "M2", "M3")
    stack(x, gate["VSS"], "M2", "M3")
label("M3", "VSS", -x_vss, bottom_rail)


if __name__ == "__main__":
    drawing.write()
