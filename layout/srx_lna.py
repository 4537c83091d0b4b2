"""Layout of srx_lna from the kit's PCells, written to build/layout/srx_lna.gds."""

from pcells import Drawing

# sizes: finger width w and length l in um and fingers (MIMs and the diode: sides in um; rppd: w, l, bends)
SIZES = {
    "xc1": (50.0, 50.0),
    "xc2": (8.5, 8.5),
    "xrb": (1.0, 3.6, 0),
    "xcb": (36.5, 36.5),
    "xmin": (1.0, 0.2, 94),
    "xmcas": (5.0, 0.13, 8),
    "xcl": (36.5, 36.5),
    "xmdl": (2.0, 0.5, 1),
}

RAIL = 2.0                # VSS rail under the input device, Metal1
TAB = 1.2                 # Metal5 tab from the gate to the DC block's bottom plate
SLOT = 5.3                # gap between the two decoupling MIMs, where OUTP leaves

drawing = Drawing("srx_lna")
box, hline, vline, label, stack = drawing.box, drawing.hline, drawing.vline, drawing.label, drawing.stack
place, ptap, mim, pcell = drawing.place, drawing.ptap, drawing.mim, drawing.pcell

# input device, sources on the outer and even stripes
finger_w, finger_l, fingers = SIZES["xmin"]
xmin = place(drawing.device(finger_w, finger_l, fingers), 0.0, 0.0)
right = xmin.right
rail_top = -0.6
for number, x in enumerate(xmin.stripes):
    if number % 2 == 0:
        box("M1", x - 0.08, rail_top, x + 0.08, 0.2)
    else:
        stack(x, 0.5, "M1", "M2")
hline("M2", xmin.stripes[1] - 0.2, xmin.stripes[-2] + 0.2, 0.5, height=0.5)

# VSS rail and the substrate ring around the input device
ring_top = 2.45
box("M1", -9.0, rail_top - RAIL, right + 2.0, rail_top)
ptap(right / 2, rail_top - RAIL / 2, right + 4.0, 1.0)
ptap(right / 2, ring_top, right + 4.0, 0.5)
for x in (-1.5, right + 1.5):
    ptap(x, (rail_top + ring_top - 0.7) / 2, 1.0, ring_top - 0.7 - rail_top)
    box("M1", x - 0.42, rail_top - 0.1, x + 0.42, ring_top + 0.1)
box("M1", -2.0, ring_top - 0.25, right + 2.0, ring_top + 0.25)
label("M1", "VSS", right / 2, rail_top - RAIL / 2)

# gate: strap to the match on the left, short
gate_y = (xmin.top + 0.19 + xmin.top + 0.48) / 2
gate_stack = -3.5
stack(xmin.bar[0] + 0.2, gate_y, "M1", "M2")
hline("M2", -6.5, xmin.bar[0] + 0.35, gate_y)
stack(gate_stack, gate_y, "M2", "M5")

# DC block, top plate RFIN, bottom plate on the gate
c1_side = SIZES["xc1"][0]
c1_x = -18.0 - c1_side
c1_y = gate_y - c1_side / 2
mim(c1_x, c1_y, c1_side)
box("M5", -18.0, gate_y - TAB / 2, gate_stack + 0.4, gate_y + TAB / 2)
label("TM1", "RFIN", c1_x + 2.0, c1_y + c1_side / 2)

# shunt MIM below the gate tab, top plate up to the gate
c2_side = SIZES["xc2"][0]
c2_x, c2_y = -15.0, -3.7 - c2_side
mim(c2_x, c2_y, c2_side)
c2_riser = c2_x + c2_side / 2
stack(c2_riser, gate_y, "M5", "TM1")
box("TM1", c2_riser - 1.0, c2_y + c2_side - 0.5, c2_riser + 1.0, gate_y)
vss_c2 = -7.5
stack(vss_c2, rail_top - RAIL / 2, "M1", "M5")
box("M5", vss_c2 - 0.5, c2_y + c2_side, vss_c2 + 0.5, rail_top - RAIL / 2 + 0.3)

# bias resistor from the gate line up to VBL
res_w, res_l, bends = SIZES["xrb"]
res_x, res_y = -6.0, 2.6
pcell("rppd", res_x, res_y, w=f"{res_w:.3f}u", l=f"{res_l:.3f}u", b=bends)
res_mid = res_x + res_w / 2
box("M1", res_mid - 0.15, gate_y, res_mid + 0.15, res_y - 0.13)
stack(res_mid, gate_y, "M1", "M2")
vbl_y = res_y + res_l + 0.28
stack(res_mid, vbl_y, "M1", "M2")

# cascode above the middle of the input device, OUTP stripes inner
cas_w, cas_l, cas_fingers = SIZES["xmcas"]
cascode_device = drawing.device(cas_w, cas_l, cas_fingers)
cas_y = 3.8
cascode = place(cascode_device, right / 2 - (cascode_device.stripes[-1] + 0.15) / 2, cas_y)
source_line, outp_line = cas_y + 0.8, cas_y + cas_w - 0.8
for number, x in enumerate(cascode.stripes):
    stack(x, source_line if number % 2 == 0 else outp_line, "M1", "M2")
hline("M2", cascode.stripes[0] - 0.2, cascode.stripes[-1] + 0.2, source_line, height=0.5)
hline("M2", cascode.stripes[1] - 0.2, cascode.stripes[-2] + 0.2, outp_line, height=0.5)
centre = right / 2
box("M2", centre - 1.0, 0.5, centre + 1.0, source_line)

# decoupling MIMs above, bottom plates on VSS, OUTP up through the slot between them
mim_y = cas_y + cas_w + 3.0
cb_side, cl_side = SIZES["xcb"][0], SIZES["xcl"][0]
cb_x = centre - SLOT / 2 - 0.6 - cb_side
cl_x = centre + SLOT / 2 + 0.6
mim(cb_x, mim_y, cb_side)
mim(cl_x, mim_y, cl_side)
top = mim_y + max(cb_side, cl_side) + 0.6
stack(centre, outp_line, "M2", "M3")
vline("M3", centre, outp_line - 0.3, top, width=1.0)
label("M3", "OUTP", centre, top - 0.5)
for x in (5.0, right - 5.0):
    stack(x, ring_top, "M1", "M5")
    box("M5", x - 0.5, ring_top, x + 0.5, mim_y)

# LEN: cascode gate to the top plate of its MIM
len_y = cascode.top + 0.335
len_x = cl_x + 2.5
stack(cascode.bar[1] - 0.2, len_y, "M1", "M2")
hline("M2", cascode.bar[1] - 0.35, len_x + 0.3, len_y)
stack(len_x, len_y, "M2", "TM1")
box("TM1", len_x - 1.0, len_y, len_x + 1.0, mim_y + 1.0)
label("M2", "LEN", len_x - 1.5, len_y)

# antenna diode: the drain of an off NMOS beside the cascode, its source and gate on the VSS strip below
# The top plate of xcl on LEN is about 260 times the cascode's gate area, past the kit's antenna ratio without a
# diode. The kit's dantenna stops the front end's transients with a time step too small at its corner diode,
# which has series resistance and no capacitance, so a drain junction serves instead.
tie_w, tie_l, tie_fingers = SIZES["xmdl"]
tie = place(drawing.device(tie_w, tie_l, tie_fingers), cascode.right + 0.8, cas_y)
tie_source, tie_drain = tie.stripes[0], tie.stripes[1]
tie_bar_y = cas_y + tie_w + 0.335
box("M1", tie_source - 0.08, ring_top, tie_source + 0.08, tie_bar_y + 0.145)
box("M1", tie_source - 0.08, tie_bar_y - 0.145, tie.bar[1], tie_bar_y + 0.145)
stack(tie_drain, cas_y + 0.5, "M1", "M2")
vline("M2", tie_drain, cas_y + 0.3, len_y + 0.1)

# VBL: resistor top to the top plate of its MIM
vbl_x = cb_x - 3.0
hline("M2", vbl_x - 0.3, res_mid + 0.3, vbl_y)
stack(vbl_x, vbl_y, "M2", "TM1")
box("TM1", vbl_x - 1.0, vbl_y, vbl_x + 1.0, mim_y + 1.0)
box("TM1", vbl_x - 1.0, mim_y + 1.0, cb_x + 1.0, mim_y + 3.0)
label("M2", "VBL", vbl_x + 1.5, vbl_y)

# VDD: the block draws no current from it, so it is only a labelled pad
box("M3", right + 3.0, rail_top - RAIL, right + 4.0, rail_top)
label("M3", "VDD", right + 3.5, rail_top - RAIL / 2)


if __name__ == "__main__":
    drawing.write()
