"""Layout of srx_dsc from the kit's PCells, written to build/layout/srx_dsc.gds."""

from pcells import Drawing, above, below, span

# sizes: MOS finger w, l and fingers; MIM sides; rppd w, l of one stripe and bends
SIZES = {
    "xcp": (8.0, 8.0),
    "xcn": (8.0, 8.0),
    "xrb1": (0.5, 20.64, 1),
    "xrb2": (0.5, 15.73, 5),
    "xcb": (10.0, 10.0),
    "xrgp": (0.5, 19.64, 1),
    "xrgn": (0.5, 19.64, 1),
    "xm1": (2.5, 0.13, 4),      # input pair, drain d1
    "xm2": (2.5, 0.13, 4),      # drain RFO
    "xm3": (1.5, 0.13, 4),      # mirror diode
    "xm4": (1.5, 0.13, 4),      # mirror output
    "xm5": (10.0, 1.0, 3),      # tail
}

# pair and mirror rows, common centroid inside dummies: A on d1, B on RFO, each unit two fingers on one drain
PAIR = "dABBAd"
MIRROR = "dABBAd"
UNIT_FINGERS, UNIT_PITCH = 2, 2.1

X_OUT, X_GATE, X_VSS, X_VDD = 6.6, 10.0, 11.0, 12.0     # M3 trunks, d1 and gp on the left
Y_PAIR, Y_MIRROR, Y_TAIL, Y_RES = 0.0, 8.0, -15.0, -42.0
Y_MIM = Y_RES - 5.0
X_IN, Y_IN = 13.0, -3.0                                    # inner edge and bottom of xcp and xcn

drawing = Drawing("srx_dsc")
box, hline, vline, label, stack = drawing.box, drawing.hline, drawing.vline, drawing.label, drawing.stack
place, drop, rise, ntap, mim = drawing.place, drawing.drop, drawing.rise, drawing.ntap, drawing.mim
device, resistor, row, down = drawing.device, drawing.resistor, drawing.row, drawing.down


def tie_dummies(units, y):
    """Every stripe of a row's dummies down to the M2 line at y, and each dummy's gate bar to its left stripe."""
    for letter, placed in units:
        if letter != "d":
            continue
        for number in range(len(placed.stripes)):
            drop(placed, number, y)
        stripe = placed.stripes[0]
        bar_y = placed.top + 0.335
        box("M1", stripe - 0.08, placed.top - 0.2, stripe + 0.08, bar_y + 0.145)
        box("M1", stripe - 0.08, bar_y - 0.145, placed.bar[1], bar_y + 0.145)


def active(units):
    return [(letter, placed) for letter, placed in units if letter != "d"]

# input pair: sources on src, drains on d1 and RFO
pair_unit = device(*SIZES["xm1"][:2], UNIT_FINGERS)
pair = row(pair_unit, PAIR, Y_PAIR, UNIT_PITCH)
# RFO's lines run outermost with an empty track beside them, clear of d1's, whose swing is opposite. Every
# femtofarad on RFO costs about 2% of the gain, and RFO beside d1 cost 13% (balance bench at tt, extracted).
# gp and gn swing opposite too, so an empty track lies between their lines, and the dummies' gates are tied
# at the dummies rather than by a line of their own.
line = {"d1": below(Y_PAIR, 0), "src": below(Y_PAIR, 1), "VSS": below(Y_PAIR, 2), "RFO": below(Y_PAIR, 4)}
gate = {"gp": above(Y_PAIR, pair_unit.width, 0), "gn": above(Y_PAIR, pair_unit.width, 2)}
drawing.wire_row(active(pair), {"A": ("src", "d1", "src", "gp"), "B": ("src", "RFO", "src", "gn")}, line, gate)
tie_dummies(pair, line["VSS"])
hline("M2", span(pair, "A", 0)[0] - 0.145, span(pair, "A", 2)[1] + 0.145, line["src"])
hline("M2", -X_OUT, span(pair, "A", 1)[1] + 0.145, line["d1"])
hline("M2", span(pair, "B", 1)[0] - 0.145, X_OUT, line["RFO"])
hline("M2", -X_VSS, X_VSS, line["VSS"])
hline("M2", -X_GATE, span(pair, "A")[1] + 0.2, gate["gp"])
hline("M2", span(pair, "B")[0] - 0.2, X_GATE, gate["gn"])

# mirror load in its own NWell: sources on VDD, drains on d1 and RFO, gates on d1
mirror_unit = device(*SIZES["xm3"][:2], UNIT_FINGERS, kind="pmos")
mirror = row(mirror_unit, MIRROR, Y_MIRROR, UNIT_PITCH)
mirror_line = {"d1": below(Y_MIRROR, 0), "VDD": below(Y_MIRROR, 1), "RFO": below(Y_MIRROR, 3)}
mirror_gate = {"d1": above(Y_MIRROR, mirror_unit.width, 0)}
drawing.wire_row(active(mirror), {"A": ("VDD", "d1", "VDD", "d1"), "B": ("VDD", "RFO", "VDD", "d1")},
                 mirror_line, mirror_gate)
tie_dummies(mirror, mirror_line["VDD"])
hline("M2", -X_VDD, X_VDD, mirror_line["VDD"])
hline("M2", -X_OUT, span(mirror, "A", 1)[1] + 0.145, mirror_line["d1"])
hline("M2", span(mirror, "B", 1)[0] - 0.145, X_OUT, mirror_line["RFO"])
hline("M2", -X_OUT, span(mirror, "A")[1] + 0.2, mirror_gate["d1"])
edge = mirror[-1][1].right + 1.3
box("NWell", -edge - 1.0, Y_MIRROR - 0.6, edge + 1.0, Y_MIRROR + mirror_unit.width + 0.6)
for sign in (-1, 1):
    ntap(sign * edge, Y_MIRROR + 1.0, 1.0, 1.0)
    box("M1", sign * edge - 0.08, mirror_line["VDD"], sign * edge + 0.08, Y_MIRROR + 1.0)
    stack(sign * edge, mirror_line["VDD"], "M1", "M2")

# tail below the pair: drains on src, gate on VBS
tail = device(*SIZES["xm5"])
placed = place(tail, -(tail.stripes[-1] + 0.15) / 2, Y_TAIL)
tail_line = {"src": below(Y_TAIL, 0), "VSS": below(Y_TAIL, 1)}
for number in range(len(placed.stripes)):
    drop(placed, number, tail_line["VSS"] if number % 2 == 0 else tail_line["src"])
vbs_line = above(Y_TAIL, tail.width, 0)
rise(placed, vbs_line)
hline("M2", placed.gate_x - 0.6, placed.gate_x + 0.6, vbs_line)
label("M2", "VBS", placed.gate_x, vbs_line)
hline("M2", min(placed.stripes[1], 0.0) - 0.145, max(placed.stripes[-1], 0.0) + 0.145, tail_line["src"])
hline("M2", -X_VSS, X_VSS, tail_line["VSS"])
vline("M3", 0.0, tail_line["src"] - 0.3, line["src"] + 0.3, width=0.6)
stack(0.0, tail_line["src"], "M2", "M3")
stack(0.0, line["src"], "M2", "M3")

# coupling MIMs, mirrored: top plates OUTP and OUTN, bottom plates to the gate trunks
side = SIZES["xcp"][0]
strap_y = Y_IN + 4.0
for sign, port in ((-1, "OUTP"), (1, "OUTN")):
    inner = sign * X_IN
    x0 = inner if sign > 0 else inner - side
    mim(x0, Y_IN, side)
    box("M5", sign * (X_GATE - 0.31), strap_y - 0.4, sign * (X_IN + 1.0), strap_y + 0.4)
    stack(sign * X_GATE, strap_y, "M3", "M5")
    outer = sign * (X_IN + side)
    box("TM1", outer - sign * 1.0, strap_y - 0.82, outer + sign * 3.0, strap_y + 0.82)
    label("TM1", port, outer + sign * 2.0, strap_y)

# gate resistors hanging under the coupling MIMs, so that gp and gn stay short
res_line = {"vb": Y_RES - 1.0, "VDD": Y_RES - 1.55, "VSS": Y_RES - 2.1}
hang_y = Y_IN - 1.2
stub_y = hang_y + 0.9
for sign, name in ((-1, "xrgp"), (1, "xrgn")):
    pads, _ = resistor(-15.8 if sign < 0 else 14.4, hang_y, *SIZES[name], hanging=True)
    inner, outer = sorted(pads, key=lambda pad: abs(pad[0]))
    box("M1", inner[0] - 0.08, inner[1], inner[0] + 0.08, stub_y)
    stack(inner[0], stub_y, "M1", "M2")
    hline("M2", inner[0], sign * X_GATE, stub_y)
    stack(sign * X_GATE, stub_y, "M2", "M3")
    box("M1", outer[0] - 0.08, outer[1], outer[0] + 0.08, stub_y)
    stack(outer[0], stub_y, "M1", "M3")
    vline("M3", outer[0], res_line["vb"] - 0.3, stub_y + 0.3)
    stack(outer[0], res_line["vb"], "M2", "M3")
    hline("M2", outer[0], 0.0, res_line["vb"])

# bias divider below the tail, ends below
pads, _ = resistor(-12.5, Y_RES, *SIZES["xrb1"])
down(*pads[0], res_line["VDD"])
down(*pads[1], res_line["vb"])
pads, _ = resistor(-6.0, Y_RES, *SIZES["xrb2"])
down(*pads[0], res_line["vb"])
down(*pads[1], res_line["VSS"])
hline("M2", -X_VDD - 0.5, X_VDD, res_line["VDD"])
hline("M2", -X_VSS, X_VSS, res_line["VSS"])

# bias MIM below the resistors
drawing.bias_mim(SIZES["xcb"][0], Y_MIM, res_line["vb"], res_line["VSS"])

# trunks
for sign, drain, gate_net in ((-1, "d1", "gp"), (1, "RFO", "gn")):
    top = mirror_gate["d1"] if drain == "d1" else mirror_line["RFO"]
    drawing.trunk(sign * X_OUT, (line[drain], mirror_line[drain], top))
    drawing.trunk(sign * X_GATE, (gate[gate_net],), (stub_y,))
    drawing.trunk(sign * X_VSS, (line["VSS"], tail_line["VSS"], res_line["VSS"]))
    for y in (line["VSS"], tail_line["VSS"]):
        drawing.tie(sign * X_VSS, y, sign * 1.6)
    drawing.trunk(sign * X_VDD, (mirror_line["VDD"], res_line["VDD"]))
label("M3", "RFO", X_OUT, (line["RFO"] + mirror_line["RFO"]) / 2)
label("M3", "VSS", -X_VSS, (line["VSS"] + tail_line["VSS"]) / 2)
label("M3", "VDD", -X_VDD, (line["VSS"] + tail_line["VSS"]) / 2)


if __name__ == "__main__":
    drawing.write()
