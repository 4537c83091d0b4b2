"""Layout of srx_ed from the kit's PCells, written to build/layout/srx_ed.gds."""

import pya

from pcells import Drawing, above, below, nm, span

# sizes: MOS finger w, l and fingers; MIM sides; rppd w, l of one stripe and bends
SIZES = {
    "xm1": (2.0, 0.26, 4),      # follower
    "xm2": (2.0, 0.26, 4),      # replica
    "xm3": (1.5, 2.0, 1),       # follower sink
    "xm4": (1.5, 2.0, 1),       # replica sink
    "xc1": (36.0, 36.0),        # C_ED
    "xc2": (36.0, 36.0),
    "xcc": (11.0, 11.0),
    "xcg2": (11.0, 11.0),
    "xcb": (12.0, 12.0),
    "xrb1": (0.5, 18.56, 5),
    "xrb2": (0.5, 18.54, 17),
    "xrg1": (0.5, 18.64, 1),
    "xrg2": (0.5, 18.64, 1),
}

# follower row, common centroid inside dummies: A is xm1, B is xm2
FOLLOWERS = "dABBABAABd"
SINKS = "dABd"

X_OUT, X_GATE, X_VSS, X_VDD = 9.0, 10.0, 11.0, 12.0     # M3 trunks, EDO and g1 on the left
Y_FOLLOW, Y_SINK, Y_RES, Y_MIM = 0.0, -6.0, -31.0, -36.0
Y_GATE_RES, Y_GATE_MIM = 8.0, 10.0
X_ED, Y_ED = 16.0, -28.0                                   # inner edge and bottom of C_ED and its twin

drawing = Drawing("srx_ed")
box, hline, vline, label, stack = drawing.box, drawing.hline, drawing.vline, drawing.label, drawing.stack
drop, rise, mim = drawing.drop, drawing.rise, drawing.mim
device, resistor, row, down = drawing.device, drawing.resistor, drawing.row, drawing.down


def tie_gate(placed):
    """A dummy's gate bar tied to its left stripe."""
    stripe = placed.stripes[0]
    bar_y = placed.top + 0.335
    box("M1", stripe - 0.08, placed.top - 0.2, stripe + 0.08, bar_y + 0.145)
    box("M1", stripe - 0.08, bar_y - 0.145, placed.bar[1], bar_y + 0.145)


# followers: drains on VDD, sources on EDO and EDR
follower = device(*SIZES["xm1"][:2], 1)
followers = row(follower, FOLLOWERS, Y_FOLLOW, 1.6)
line = {"VDD": below(Y_FOLLOW, 0), "EDO": below(Y_FOLLOW, 1), "EDR": below(Y_FOLLOW, 2), "VSS": below(Y_FOLLOW, 3)}
# g2 one line further up, so that the two gate lines do not run side by side
gate = {"g1": above(Y_FOLLOW, follower.width, 0), "g2": above(Y_FOLLOW, follower.width, 2),
        "VSS": above(Y_FOLLOW, follower.width, 3)}
nets = {"A": ("VDD", "EDO", "g1"), "B": ("VDD", "EDR", "g2"), "d": ("VSS", "VSS", "VSS")}
drawing.wire_row(followers, nets, line, gate)
hline("M2", -X_VDD, X_VDD, line["VDD"])
drawing.split_lines(followers, line, gate, ("EDO", "EDR", "g1", "g2"), X_OUT, X_GATE, X_VSS)

# sinks: sources on VSS, drains on EDO and EDR, gates on VBE
sink = device(*SIZES["xm3"])
sinks = row(sink, SINKS, Y_SINK, 3.4)
sink_line = {"EDO": below(Y_SINK, 0), "EDR": below(Y_SINK, 1), "VSS": below(Y_SINK, 2)}
vbe_line = above(Y_SINK, sink.width, 0)
for kind, placed in sinks:
    drop(placed, 0, sink_line["VSS"])
    if kind == "d":
        drop(placed, 1, sink_line["VSS"])
        tie_gate(placed)
        continue
    drop(placed, 1, sink_line[nets[kind][1]])
    rise(placed, vbe_line)
hline("M2", -X_OUT, span(sinks, "A", 1)[1] + 0.145, sink_line["EDO"])
hline("M2", span(sinks, "B", 1)[0] - 0.145, X_OUT, sink_line["EDR"])
hline("M2", -X_VSS, X_VSS, sink_line["VSS"])
hline("M2", span(sinks, "A")[0] - 0.2, span(sinks, "B")[1] + 0.2, vbe_line)
label("M2", "VBE", 0.0, vbe_line)

# gate resistors above the follower row, so that g1 stays short
# Every femtofarad on g1 divides the tone with xcc. 25 fF more there halve the separation (transfer bench
# at tt, extracted).
vb_line = gate["VSS"] + 1.55
pads, right = resistor(-X_OUT - 0.3, Y_GATE_RES, *SIZES["xrg1"])
down(*pads[0], gate["g1"])
down(*pads[1], vb_line)
vb_left = pads[1][0]
pads, _ = resistor(-right, Y_GATE_RES, *SIZES["xrg2"])
down(*pads[0], vb_line)
down(*pads[1], gate["g2"])
hline("M2", vb_left - 0.145, pads[0][0] + 0.145, vb_line)
stack(0.0, vb_line, "M2", "M3")

# coupling MIM (g1 on its bottom plate) and the replica's filter MIM, mirrored
# The TM1 straps start level with the kit's own TM1 over the MIM, whose inset changes with the MIM's size,
# so that the two leave no step narrower than TM1's minimum width.
side = SIZES["xcc"][0]
coupling_x = -X_GATE - 3.0 - side
mim(coupling_x, Y_GATE_MIM, side)
plate = pya.Box(nm(coupling_x), nm(Y_GATE_MIM), nm(coupling_x + side), nm(Y_GATE_MIM + side))
y_strap = pya.Region(drawing.top.begin_shapes_rec_overlapping(drawing.index["TM1"], plate)).bbox().bottom / 1000 + 0.82
box("M5", coupling_x + side, Y_GATE_MIM + 0.6, -X_GATE + 0.31, Y_GATE_MIM + 1.4)
stack(-X_GATE, Y_GATE_MIM + 1.0, "M3", "M5")
box("TM1", coupling_x - 3.0, y_strap - 0.82, coupling_x + 1.0, y_strap + 0.82)
label("TM1", "RFO", coupling_x - 2.0, y_strap)

side = SIZES["xcg2"][0]
filter_x = X_GATE + 3.0
mim(filter_x, Y_GATE_MIM, side)
box("TM1", X_GATE - 0.82, y_strap - 0.82, filter_x + 1.0, y_strap + 0.82)
stack(X_GATE, y_strap, "M3", "TM1")
# bottom plate straight into the VSS bottom plate of C_ED's twin below
box("M5", filter_x + 4.0, Y_ED + SIZES["xc2"][1], filter_x + 7.0, Y_GATE_MIM)

# bias divider below the sinks, ends below
res_line = {"vb": Y_RES - 1.0, "VDD": Y_RES - 1.55, "VSS": Y_RES - 2.1}
pads, _ = resistor(-12.0, Y_RES, *SIZES["xrb1"])
down(*pads[0], res_line["VDD"])
down(*pads[1], res_line["vb"])
vb_left = pads[1][0]
pads, _ = resistor(-6.0, Y_RES, *SIZES["xrb2"])
down(*pads[0], res_line["vb"])
down(*pads[1], res_line["VSS"])
hline("M2", vb_left - 0.145, 0.3, res_line["vb"])
hline("M2", -X_VDD, X_VDD, res_line["VDD"])
hline("M2", -X_ED - 24.5, X_ED + 24.5, res_line["VSS"])
vline("M3", 0.0, res_line["vb"] - 0.3, vb_line + 0.3)

# bias MIM below the divider
drawing.bias_mim(SIZES["xcb"][0], Y_MIM, res_line["vb"], res_line["VSS"])

# C_ED and its twin, mirrored: top plates to EDO and EDR, bottom plates down to VSS
side = SIZES["xc1"][0]
strap_y = (line["VSS"] + vbe_line) / 2
for sign, net in ((-1, "EDO"), (1, "EDR")):
    inner = sign * X_ED
    mim(inner if sign > 0 else inner - side, Y_ED, side)
    box("TM1", sign * (X_OUT - 0.82), strap_y - 0.82, sign * (X_ED + 1.0), strap_y + 0.82)
    stack(sign * X_OUT, strap_y, "M3", "TM1")
    x_bottom = sign * (X_ED + 24.0)
    box("M5", x_bottom - 0.31, res_line["VSS"], x_bottom + 0.31, Y_ED + 0.3)
    stack(x_bottom, res_line["VSS"], "M2", "M5")

# trunks
for sign, out, gate_net in ((-1, "EDO", "g1"), (1, "EDR", "g2")):
    drawing.trunk(sign * X_OUT, (line[out], sink_line[out]))
    label("M3", out, sign * X_OUT, (line[out] + sink_line[out]) / 2)
    drawing.trunk(sign * X_GATE, (gate[gate_net],), (max(Y_GATE_MIM + 1.0, y_strap),))
    drawing.trunk(sign * X_VSS, (gate["VSS"], line["VSS"], sink_line["VSS"], res_line["VSS"]))
    for y in (line["VSS"], sink_line["VSS"]):
        drawing.tie(sign * X_VSS, y, sign * 1.6)
    drawing.trunk(sign * X_VDD, (line["VDD"], res_line["VDD"]))
label("M3", "VSS", -X_VSS, (line["VSS"] + sink_line["VSS"]) / 2)
label("M3", "VDD", -X_VDD, (line["VDD"] + sink_line["VSS"]) / 2)


if __name__ == "__main__":
    drawing.write()
