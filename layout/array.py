"""FILEK's drawn core: bitcell7 and the 16 x 16 array with its erase rail (IHP SG13G2, klayout.db).

Run from the project's root:  $PYTHON_EXE layout/array.py [--png docs]
Writes build/gds/array.gds (cells bitcell7, bitcell7_dummy, array); with --png also the two layout
plots docs/layout_cell.png and docs/layout_array.png.

The cell (schematic: cells/bitcell7.spice, sizes as there), in um, origin at the cell's centre line
(x = 0) and its bit-line edge (y = 0); its VDD edge is at y = H:
  - one N diffusion across the cell: VSS | MN1 | q | ME | qb | MN2 | VSS, so the erase device ME
    (W 0.8, L 0.13) sits on the centre line between Q and QB, and the VSS contacts on the side edges
    are shared with the column beside;
  - the access devices MA1/MA2 (W 0.15, L 0.8) hang below q and qb, gated by the word-line poly
    (strapped on Metal1 once a cell); their bit-line contacts on the bottom edge are shared with the
    row below;
  - the pull-ups MP1/MP2 (W 0.15, L 0.6) in the N-well strip at the top, VDD contacts shared on the
    side edges, the well tie on the top edge under the Metal1 VDD rail, shared with the row above;
  - the substrate ties at the cell's corners, on VSS.
The two halves are mirror images in diffusion, poly and contacts; the only departure is the cross-
coupling: P2 reaches q by a poly branch 0.48 um lower than the branch by which P1 reaches qb (two
crossing wires cannot both lie on the centre line), each branch 1.40 um of 0.16 um poly with one
contact. The lower branch passes 0.18 um above the erase gate's contact pad, the upper one 0.66 um,
so ERASE couples a little more wire capacitance to q than to qb (docs/failures.md, section "The drawn
array", gives the extracted figures). Neighbours are mirrored in x and y, so every cell shares its
edge contacts and sees the same cells around it; a ring of dummy cells gives the outer rows and
columns the same surroundings.

Routing: bit lines and VSS on Metal2 (vertical; VSS on every column edge), word lines on Metal1
straps over the poly (horizontal), VDD on Metal1 rails on the shared top edges, joined by a Metal2
bar at the right; the erase rail is a Metal3 strap a row, over every erase gate (via stack on the
gate's contact), all straps joined by a Metal3 spine at the left. Labels (pin layers, top cell) carry
the port names of the subcircuit array in cells/array.spice.

Dummies: the dummy cell has the same diffusion and poly as bitcell7 but for one cut: its P1 and P2
stop 0.18 um short of the pull-ups, whose gates are contacted on their own above them. Its contacts
and Metal1 put every terminal of each NMOS (gate, source, drain, and its bulk, the substrate) on VSS
and of each PMOS on VDD (the word-line poly by two contacts of its own in place of the strap's).
Every dummy device is thus shorted on all four terminals, and LVS (signoff's Magic extraction and
netgen) drops it as a shorted dummy; the extracted netlist still lists them, all four terminals on
one supply. No dummy device connects to a word line, a bit line or the erase rail: those wires only
pass over the ring (word-line and erase straps through the dummy columns to their pins and to the
spine, bit lines through the dummy rows to their pins), and the extraction counts that as wiring.
"""
import os
import sys

import klayout.db as db

# ---- Layers (IHP SG13G2 GDS numbers: drawing, pin)
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Via1": (19, 0), "Metal2": (10, 0),
    "Metal2.pin": (10, 2), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2),
}

# ---- Cell geometry (um). Values chosen from the kit's rules: contact 0.16, its spacing to a gate
# 0.11 (0.15 where the diffusion narrows to a 0.15 um channel, so that the wider landing keeps
# 0.07 from the poly), poly end cap 0.18, poly spacing 0.18, Metal1 spacing 0.18-0.21.
XQ = 0.46     # centre of the q / qb column (contacts, access device, storage-node Metal1)
XB = 1.62     # half the cell's width: the side edge, through the shared VSS and VDD contacts
H = 4.65      # cell height: bit-line contacts at y = 0, VDD rail and well tie at y = H
XBL = 0.66    # bit line (Metal2) centre, outside the q column
YN = 1.85     # centre of the N diffusion (pull-downs and erase device)
YP = 3.92     # centre of the P diffusion (pull-ups)
YER = 2.50    # erase gate contact and the row's erase strap (Metal3)
YWL = 0.87    # word-line strap (Metal1) and its poly contact
CW = 3.24     # column pitch (2 XB)


def box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def cont(x, y, s=0.16):
    return box(x - s / 2, y - s / 2, x + s / 2, y + s / 2)


def draw_cell(layout, name, dummy):
    """One bitcell7 (or its dummy); returns the cell."""
    cell = layout.create_cell(name)

    def add(layer, b, mirror=True):
        # draws b, and its mirror image about the centre line when mirror is set
        li = layout.layer(*L[layer])
        cell.shapes(li).insert(b)
        if mirror:
            cell.shapes(li).insert(box(-b.left, b.bottom, -b.right, b.top))

    # N diffusion: erase device in the centre, pull-downs to the side edges, access devices below
    add("Activ", box(-0.64, YN - 0.40, 0.64, YN + 0.40), mirror=False)   # ME, W 0.8 (y 1.45-2.25)
    add("Activ", box(-XB - 0.15, YN - 0.15, -0.64, YN + 0.15))          # MN1, W 0.3
    add("Activ", box(-XQ - 0.075, 0.15, -XQ + 0.075, YN - 0.40))        # MA1, W 0.15
    add("Activ", box(-XQ - 0.15, -0.15, -XQ + 0.15, 0.15))              # bit-line landing
    # P diffusion: VDD landing on the side edge, MP1 (W 0.15), drain landing on the q column
    add("Activ", box(-XB - 0.15, YP - 0.15, -XB + 0.15, YP + 0.15))
    add("Activ", box(-XB, YP - 0.075, -XQ, YP + 0.075))
    add("Activ", box(-XQ - 0.15, YP - 0.15, -XQ + 0.15, YP + 0.15))
    # ties: substrate (P+) at the corners, N-well (N+) on the top edge
    add("Activ", box(-XB - 0.225, -0.15, -XB + 0.225, 0.15))       # 0.135 um2 (Act.d)
    add("pSD", box(-XB - 0.33, -0.25, -XB + 0.33, 0.25))
    add("Activ", box(-0.225, H - 0.15, 0.225, H + 0.15), mirror=False)
    add("pSD", box(-XB - 0.33, YP - 0.40, XB + 0.33, YP + 0.40), mirror=False)  # 0.30 past the gates (pSD.i)
    add("NWell", box(-XB - 0.5, YP - 0.55, XB + 0.5, H), mirror=False)

    # Poly. Word line: both access gates (L 0.8), one strap contact on the centre line
    add("GatPoly", box(-1.40, 0.25, 1.40, 1.05), mirror=False)
    # erase gate (L 0.13) with its contact pad above the diffusion
    add("GatPoly", box(-0.065, YN - 0.58, 0.065, YER - 0.15), mirror=False)
    add("GatPoly", box(-0.15, YER - 0.15, 0.15, YER + 0.15), mirror=False)
    # P1 (gate qb): MN1 (L 0.4) and MP1 (L 0.6), the pad above MP1; the dummy's is cut at 3.47-3.65
    top_n = 3.47 if dummy else 3.65
    add("GatPoly", box(-XQ - 0.73, YN - 0.33, -XQ - 0.33, top_n))
    add("GatPoly", box(-XQ - 0.93, 3.65, -XQ - 0.33, 4.53))
    # cross-coupling: P2 (gate q) to q by the lower branch, P1 (gate qb) to qb by the upper one
    add("GatPoly", box(-XQ - 0.15, 2.83, XQ + 0.33, 2.99), mirror=False)
    add("GatPoly", box(-XQ - 0.15, 2.83, -XQ + 0.15, 3.13), mirror=False)
    add("GatPoly", box(-XQ - 0.33, 3.31, XQ + 0.15, 3.47), mirror=False)
    add("GatPoly", box(XQ - 0.15, 3.31, XQ + 0.15, 3.61), mirror=False)

    # Contacts
    add("Cont", cont(-XQ, 0.0))                      # bit line
    add("Cont", cont(-XB, 0.0))                      # substrate tie
    add("Cont", cont(-XQ, YN - 0.20))                # q: two contacts on the erase device's side
    add("Cont", cont(-XQ, YN + 0.20))
    add("Cont", cont(-XB, YN))                       # VSS
    add("Cont", cont(-XB, YP))                       # VDD
    add("Cont", cont(-XQ, YP))                       # pull-up drain
    add("Cont", cont(0.0, YER), mirror=False)        # erase gate
    add("Cont", cont(0.0, H), mirror=False)          # N-well tie
    add("Cont", cont(-XQ, 2.98), mirror=False)       # P2's branch on q
    add("Cont", cont(XQ, 3.46), mirror=False)        # P1's branch on qb

    # Metal1 and Via1 common to both
    add("Metal1", box(-XB - 0.16, -0.16, -XB + 0.16, 0.16))            # substrate tie landing
    add("Via1", cont(-XB, 0.0, 0.19))
    add("Metal1", box(-XB - 0.16, YN - 0.16, -XB + 0.16, YN + 0.16))   # VSS landing
    add("Via1", cont(-XB, YN, 0.19))
    add("Metal1", box(-XB - 0.09, YP - 0.13, -XB + 0.09, H))           # VDD contact to the rail
    add("Metal1", box(-XB, H - 0.16, XB, H + 0.16), mirror=False)      # VDD rail
    add("Metal1", box(-0.16, YER - 0.16, 0.16, YER + 0.16), mirror=False)  # erase gate pad

    if not dummy:
        add("Metal1", box(-XBL - 0.145, -0.145, -XQ + 0.13, 0.145))     # bit-line landing
        add("Via1", cont(-XBL, 0.0, 0.19))
        add("Metal1", box(-XQ - 0.09, YN - 0.33, -XQ + 0.09, YP + 0.13))  # q node, bottom to top
        add("Cont", cont(0.0, YWL), mirror=False)                        # word-line strap contact
        add("Via1", cont(0.0, YER, 0.19), mirror=False)                  # erase gate: via stack
        add("Metal2", box(-0.25, YER - 0.145, 0.25, YER + 0.145), mirror=False)
        add("Via2", cont(0.0, YER, 0.19), mirror=False)
    else:
        # every N terminal on VSS: bit-line landing to the tie, word-line poly by its own contacts
        add("Metal1", box(-XB - 0.16, -0.145, -XQ + 0.13, 0.145))
        add("Cont", cont(-1.20, 0.40))
        add("Metal1", box(-1.28, 0.0, -1.12, 0.53))
        # storage-node diffusion, branch pads and the erase gate to the VSS landings
        add("Metal1", box(-XB - 0.16, YN - 0.16, XB + 0.16, YN + 0.16), mirror=False)
        add("Metal1", box(-XQ - 0.09, YN - 0.33, -XQ + 0.09, 3.11), mirror=False)
        add("Metal1", box(XQ - 0.09, YN - 0.33, XQ + 0.09, 3.59), mirror=False)
        add("Metal1", box(-0.09, YN, 0.09, YER), mirror=False)
        # every P terminal on VDD: pull-up drains and the cut-off P gates to the rail
        add("Metal1", box(-XQ - 0.09, YP - 0.13, -XQ + 0.09, H))
        add("Cont", cont(-XQ - 0.63, 4.38))
        add("Metal1", box(-XQ - 0.71, 4.25, -XQ - 0.55, H))
    return cell


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    real = draw_cell(layout, "bitcell7", dummy=False)
    dum = draw_cell(layout, "bitcell7_dummy", dummy=True)
    top = layout.create_cell("array")

    def lay(name):
        return top.shapes(layout.layer(*L[name]))

    # Rows -1 and 16, columns -1 and 16 are dummies. Row r is mirrored in y when r is even, so rows
    # share bit-line edges (2k+1, 2k+2) and VDD edges (2k, 2k+1), and the outer rows show their VDD
    # edge to a dummy row; column c is mirrored in x when c is odd (its BL on the right).
    def place(r, c):
        cell = dum if (r in (-1, 16) or c in (-1, 16)) else real
        mx = (c % 2) == 1
        my = (r % 2) == 0
        x0 = c * CW + XB
        y0 = (r + 1) * H if my else r * H
        if my and mx:
            t = db.DCplxTrans(1, 180, False, x0, y0)
        elif my:
            t = db.DCplxTrans(1, 0, True, x0, y0)       # mirror about the x axis
        elif mx:
            t = db.DCplxTrans(1, 180, True, x0, y0)     # mirror about the y axis
        else:
            t = db.DCplxTrans(1, 0, False, x0, y0)
        top.insert(db.DCellInstArray(cell.cell_index(), t))

    for r in range(-1, 17):
        for c in range(-1, 17):
            place(r, c)

    def row_y(r, y):
        return (r + 1) * H - y if (r % 2) == 0 else r * H + y

    def bl_x(c, side):
        # side -1: BL (the cell's left, unmirrored), +1: BLB
        return c * CW + XB + (side * XBL if (c % 2) == 0 else -side * XBL)

    x_left, x_right = -CW, 17 * CW
    y_bot, y_top = -H, 17 * H

    # bit lines on Metal2, through the dummy rows; pins at the top
    for c in range(16):
        for side, nm in ((-1, "BL"), (1, "BLB")):
            x = bl_x(c, side)
            lay("Metal2").insert(box(x - 0.10, y_bot, x + 0.10, y_top + 0.60))
            lay("Metal2.pin").insert(box(x - 0.10, y_top + 0.20, x + 0.10, y_top + 0.60))
            lay("Metal2.pin").insert(db.DText("%s%d" % (nm, c), x, y_top + 0.40))
    # VSS on Metal2 on every column edge, joined by a bar below the array
    for k in range(-1, 18):
        x = k * CW
        lay("Metal2").insert(box(x - 0.10, y_bot - 0.70, x + 0.10, y_top + 0.25))
    lay("Metal2").insert(box(x_left - 0.10, y_bot - 1.10, x_right + 0.10, y_bot - 0.70))
    lay("Metal2.pin").insert(box(x_left - 0.10, y_bot - 1.10, x_left + 1.0, y_bot - 0.70))
    lay("Metal2.pin").insert(db.DText("VSS", x_left + 0.45, y_bot - 0.90))
    # VDD: the Metal1 rails (drawn in the cells, on y = 0, 2H, ... 16H) run on to a Metal2 bar
    xv = x_right + 0.80
    for k in range(9):
        y = 2 * k * H
        lay("Metal1").insert(box(x_right, y - 0.16, xv + 0.20, y + 0.16))
        lay("Via1").insert(cont(xv, y, 0.19))
    lay("Metal2").insert(box(xv - 0.20, -0.16, xv + 0.20, 16 * H + 0.16))
    lay("Metal2.pin").insert(box(xv - 0.20, -0.16, xv + 0.20, 0.50))
    lay("Metal2.pin").insert(db.DText("VDD", xv, 0.17))
    # word lines: Metal1 straps over every cell of the row, on through the dummy columns to the pin
    xs = x_left - 1.50      # erase spine at x_left - 1.0 .. - 0.6 (Metal3), word-line pins beyond
    for r in range(16):
        y = row_y(r, YWL)
        lay("Metal1").insert(box(xs, y - 0.13, x_right, y + 0.13))
        lay("Metal1.pin").insert(box(xs, y - 0.13, xs + 0.40, y + 0.13))
        lay("Metal1.pin").insert(db.DText("WL%d" % r, xs + 0.20, y))
    # erase rail: a Metal3 strap a row over every erase gate's via stack, joined by the spine
    ys = [row_y(r, YER) for r in range(16)]
    for y in ys:
        lay("Metal3").insert(box(x_left - 1.00, y - 0.11, x_right, y + 0.11))
    lay("Metal3").insert(box(x_left - 1.00, min(ys) - 0.15, x_left - 0.60, max(ys) + 0.15))
    lay("Metal3.pin").insert(box(x_left - 1.00, min(ys) - 0.15, x_left - 0.60, min(ys) + 0.15))
    lay("Metal3.pin").insert(db.DText("ERASE", x_left - 0.80, min(ys)))

    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    return layout


def plots(gds, outdir):
    """The two layout plots: one cell (docs/layout_cell.png) and the whole array (layout_array.png)."""
    import klayout.lay as lay
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    for cellname, fname, w, hgt in (("bitcell7", "layout_cell.png", 600, 800),
                                    ("array", "layout_array.png", 640, 800)):
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        cv = view.load_layout(gds, False)
        view.cellview(cv).set_cell_name(cellname)
        if os.path.exists(lyp):
            view.load_layer_props(lyp)
        view.max_hier()
        view.zoom_fit()
        view.save_image(os.path.join(outdir, fname), w, hgt)


if __name__ == "__main__":
    build("build/gds/array.gds")
    if "--png" in sys.argv:
        plots("build/gds/array.gds", sys.argv[sys.argv.index("--png") + 1])
