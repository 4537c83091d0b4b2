"""The kit's PCell library and the drawing steps that the block scripts share."""

import os
import sys
from pathlib import Path

kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "M1": (8, 0), "V1": (19, 0),
    "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0),
    "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0), "NWell": (31, 0),
}
PINS = {"M1": (8, 2), "M2": (10, 2), "M3": (30, 2), "M4": (50, 2), "M5": (67, 2), "TM1": (126, 2)}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
CUTS = ["V1", "V2", "V3", "V4", "TV1"]

LINE = 0.29               # M2 line and via pad height
PITCH = 0.55              # M2 line pitch


def nm(value):
    return int(round(value * 200)) * 5


def below(y0, level):
    """An M2 line under a device row, level lines down."""
    return y0 - 0.55 - PITCH * level


def above(y0, height, level):
    """An M2 line over a device row of the given height, level lines up."""
    return y0 + height + 1.0 + PITCH * level


class Device:
    def __init__(self, cell, stripes, bar, width):
        self.cell, self.stripes, self.bar, self.width = cell, stripes, bar, width


class Placed:
    def __init__(self, device, x, y):
        self.device, self.x, self.y = device, x, y
        self.stripes = [x + s for s in device.stripes]
        self.top = y + device.width
        self.bar = (x + device.bar[0], x + device.bar[1])
        self.gate_x = (self.bar[0] + self.bar[1]) / 2
        self.right = x + device.stripes[-1] + 0.15


def span(units, letter, stripe=None):
    """Leftmost and rightmost stripe (or gate, without a stripe) of the units of one letter in a row."""
    xs = [placed.stripes[stripe] if stripe is not None else placed.gate_x for kind, placed in units if kind == letter]
    return min(xs), max(xs)


class Drawing:
    """One top cell, drawn in um on the kit's layers."""

    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*number) for layer, number in LAYERS.items()}
        self.pin_index = {layer: self.layout.layer(*number) for layer, number in PINS.items()}
        self.devices = {}

    def box(self, layer, x1, y1, x2, y2, cell=None):
        (cell or self.top).shapes(self.index[layer]).insert(
            pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def hline(self, layer, x1, x2, y, height=LINE):
        # short stubs grow to 0.6 um, above the Metal2 minimum area
        if abs(x2 - x1) < 0.6:
            middle = (x1 + x2) / 2
            x1, x2 = middle - 0.3, middle + 0.3
        self.box(layer, x1, y - height / 2, x2, y + height / 2)

    def vline(self, layer, x, y1, y2, width=0.3):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def label(self, layer, text, x, y):
        shapes = self.top.shapes(self.pin_index[layer])
        shapes.insert(pya.Box(nm(x - 0.1), nm(y - 0.1), nm(x + 0.1), nm(y + 0.1)))
        shapes.insert(pya.Text(text, pya.Trans(nm(x), nm(y))))

    def stack(self, x, y, lower, upper, columns=1, rows=1):
        """Cuts from metal lower up to metal upper, with pads on the metals in between."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last):
            cut = CUTS[level]
            size, space = (0.42, 0.42) if cut == "TV1" else (0.19, 0.22)
            pitch = size + space
            width = columns * size + (columns - 1) * space
            height = rows * size + (rows - 1) * space
            for column in range(columns):
                for row in range(rows):
                    cx = x - width / 2 + size / 2 + column * pitch
                    cy = y - height / 2 + size / 2 + row * pitch
                    self.box(cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
            under, over = METALS[level], METALS[level + 1]
            if cut == "TV1":
                self.box(under, x - width / 2 - 0.1, y - height / 2 - 0.1, x + width / 2 + 0.1, y + height / 2 + 0.1)
                side = max(1.64, width + 0.84)
                self.box(over, x - side / 2, y - side / 2, x + side / 2, y + side / 2)
                continue
            for metal, inner in ((under, level > first), (over, level + 1 < last)):
                if inner:
                    margin = 0.105
                    self.box(metal, x - width / 2 - margin, y - height / 2 - margin,
                             x + width / 2 + margin, y + height / 2 + margin)
                else:
                    self.box(metal, x - width / 2 - 0.01, y - height / 2 - 0.05,
                             x + width / 2 + 0.01, y + height / 2 + 0.05)

    def device(self, width, length, fingers, kind="nmos"):
        """One nmos or pmos PCell with its gates joined by a poly bar and contacted on Metal1 above.

        The kit's MOS PCells draw bare poly fingers with no gate contact, so the bar is drawn here.
        """
        key = (kind, width, length, fingers)
        if key in self.devices:
            return self.devices[key]
        layout = self.layout
        pcell = layout.create_cell(kind, "SG13_dev", {
            "w": f"{width * fingers:.3f}u", "l": f"{length:.3f}u", "ng": fingers})
        cell = layout.create_cell(f"{kind}_w{width:g}_l{length:g}_ng{fingers}".replace(".", "p"))
        cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
        stripes, gates = [], []
        for shape in pcell.begin_shapes_rec(self.index["M1"]):
            shape_box = shape.shape().bbox().transformed(shape.trans())
            if shape_box.height() == nm(width):
                stripes.append(shape_box.center().x * layout.dbu)
        for shape in pcell.begin_shapes_rec(self.index["GatPoly"]):
            shape_box = shape.shape().bbox().transformed(shape.trans())
            gates.append((shape_box.left * layout.dbu, shape_box.right * layout.dbu))
        stripes = sorted(set(stripes))
        gates.sort()

        # gate bar
        x1, x2 = gates[0][0], gates[-1][1]
        if x2 - x1 < 0.36:
            middle = (x1 + x2) / 2
            x1, x2 = middle - 0.18, middle + 0.18
        self.box("GatPoly", x1, width + 0.10, x2, width + 0.56, cell)
        count = max(1, int((x2 - x1 - 0.30) / 0.34) + 1)
        start = (x1 + x2) / 2 - (count - 1) * 0.34 / 2
        for number in range(count):
            cx = start + number * 0.34
            self.box("Cont", cx - 0.08, width + 0.255, cx + 0.08, width + 0.415, cell)
        bar = (start - 0.13, start + (count - 1) * 0.34 + 0.13)
        self.box("M1", bar[0], width + 0.19, bar[1], width + 0.48, cell)
        self.devices[key] = Device(cell, stripes, bar, width)
        return self.devices[key]

    def place(self, device, x, y):
        self.top.insert(pya.CellInstArray(device.cell.cell_index(), pya.Trans(nm(x), nm(y))))
        return Placed(device, x, y)

    def drop(self, placed, stripe, y):
        """Stripe down to an M2 line at y, below the device."""
        x = placed.stripes[stripe]
        self.box("M1", x - 0.08, y, x + 0.08, placed.y)
        self.stack(x, y, "M1", "M2")

    def rise(self, placed, y):
        """Gate bar up to an M2 line at y, above the device."""
        x = placed.gate_x
        self.box("M1", x - 0.105, placed.top + 0.3, x + 0.105, y)
        self.stack(x, y, "M1", "M2")

    def row(self, unit, pattern, y, pitch):
        """Units of one device centred on x = 0, one a letter of the pattern, as (letter, Placed) pairs."""
        width = unit.stripes[-1] + 0.15
        left = -len(pattern) * pitch / 2 + (pitch - width) / 2
        return [(letter, self.place(unit, left + number * pitch, y)) for number, letter in enumerate(pattern)]

    def wire_row(self, units, nets, line, gate):
        """Each unit of a row down to the M2 lines of its two stripes and up to the M2 line of its gate.

        nets gives, for each letter, the net of every stripe from the left and then the gate's.
        """
        for letter, placed in units:
            *stripes, gate_net = nets[letter]
            for number, net in enumerate(stripes):
                self.drop(placed, number, line[net])
            self.rise(placed, gate[gate_net])

    def split_lines(self, units, line, gate, nets, x_out, x_gate, x_vss):
        """M2 lines of a row of two matched devices, A's run out to trunks on the left and B's on the right.

        nets names A's and B's right-stripe lines and then their gate lines. The VSS lines span both sides.
        """
        right_a, right_b, gate_a, gate_b = nets
        self.hline("M2", -x_out, span(units, "A", 1)[1] + 0.145, line[right_a])
        self.hline("M2", span(units, "B", 1)[0] - 0.145, x_out, line[right_b])
        self.hline("M2", -x_vss, x_vss, line["VSS"])
        self.hline("M2", -x_gate, span(units, "A")[1] + 0.2, gate[gate_a])
        self.hline("M2", span(units, "B")[0] - 0.2, x_gate, gate[gate_b])
        self.hline("M2", -x_vss, x_vss, gate["VSS"])

    def trunk(self, x, lines, ends=()):
        """An M3 trunk at x onto M2 lines, each through a via stack, running on to the heights in ends."""
        reach = [*lines, *ends]
        self.vline("M3", x, min(reach) - 0.3, max(reach) + 0.3)
        for y in lines:
            self.stack(x, y, "M2", "M3")

    def tie(self, x, y, offset):
        """A substrate tap offset from a point of an M2 line, joined to it."""
        self.ptap(x + offset, y, 1.0, 1.0)
        self.stack(x + offset, y, "M1", "M2")
        self.hline("M2", x, x + offset, y)

    def bias_mim(self, side, top, vb_y, vss_y):
        """A MIM centred on x = 0 under a divider, its top edge at top: top plate up to the M2 line at vb_y,
        bottom plate to the one at vss_y."""
        self.mim(-side / 2, top - side, side)
        self.box("TM1", -0.82, top - 2.0, 0.82, vb_y + 0.82)
        self.stack(0.0, vb_y, "M2", "TM1")
        self.box("M5", side / 2, top - 1.5, side / 2 + 2.3, top - 0.7)
        self.box("M5", side / 2 + 1.69, top - 1.5, side / 2 + 2.31, vss_y)
        self.stack(side / 2 + 2.0, vss_y, "M2", "M5")

    def down(self, x, y, to):
        """A resistor's end pad down to an M2 line at to."""
        self.box("M1", x - 0.08, to, x + 0.08, y)
        self.stack(x, to, "M1", "M2")

    def pcell(self, name, x, y, **values):
        """A kit PCell placed with its origin at (x, y)."""
        cell = self.layout.create_cell(name, "SG13_dev", values)
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(nm(x), nm(y))))
        return cell

    def ptap(self, x, y, width, height):
        self.pcell("ptap1", x - width / 2, y - height / 2, w=f"{width:.3f}u", l=f"{height:.3f}u")

    def ntap(self, x, y, width, height):
        self.pcell("ntap1", x - width / 2, y - height / 2, w=f"{width:.3f}u", l=f"{height:.3f}u")

    def mim(self, x, y, side, length=None):
        self.pcell("cmim", x, y, w=f"{side:.3f}u", l=f"{(length or side):.3f}u")

    def resistor(self, x, y, width, length, bends, hanging=False):
        """A kit rppd whose body rises from y, or hangs from it, turned over. With an odd number of bends both
        ends lie below a rising body and above a hanging one.

        Returns the centres of the two end pads, left first, and the right edge of the cell.
        """
        cell = self.layout.create_cell("rppd", "SG13_dev", {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "b": bends})
        extent = cell.bbox()
        if hanging:
            trans = pya.Trans(pya.Trans.R180, nm(x) + extent.right, nm(y))
        else:
            trans = pya.Trans(nm(x), nm(y))
        self.top.insert(pya.CellInstArray(cell.cell_index(), trans))
        centres = [shape.shape().bbox().transformed(pya.ICplxTrans(trans) * shape.trans()).center()
                   for shape in cell.begin_shapes_rec(self.index["M1"])]
        pads = sorted((centre.x * self.layout.dbu, centre.y * self.layout.dbu) for centre in centres)
        if len(pads) != 2:
            raise SystemExit(f"rppd with {bends} bends has {len(pads)} end pads")
        return pads, x + (extent.right - (extent.left if hanging else 0)) * self.layout.dbu

    def write(self, path=None):
        os.chdir(ROOT)
        output = Path(path or f"build/layout/{self.name}.gds")
        output.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(output))
        extent = self.top.dbbox()
        print(f"{self.name}: {extent.width():.2f} x {extent.height():.2f} um, written to {output}")
        return output
