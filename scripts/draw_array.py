# Array core layout
import os
import pya

HERE = os.path.dirname(os.path.abspath(__file__)) if "__file__" in globals() else os.getcwd()
ROOT = os.path.dirname(HERE) if os.path.basename(HERE) == "scripts" else os.getcwd()
OUT = os.path.join(ROOT, "build", "gds")

# Units are um. A row is drawn with y = 0 at its VSSR edge and y = H at its
# VDD edge. Odd rows are mirrored, so rows 2m and 2m+1 share the VDD rail and
# NWell, and rows 2m+1 and 2m+2 meet at their ground edges with a VSSR rail each.
ROWS, COLS, TRACK = 16, 16, 8
H = 2.95            # row pitch
W = 3.60            # bitcell and tracking cell pitch (cell spans -0.105 .. 3.495)
XE = W - 0.105      # right edge of a bitcell or tracking cell
WT = 1.9            # tap strap width
WR = 6.8            # select strap width

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
LAY = {"act": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0),
       "v2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "psd": (14, 0),
       "m1t": (8, 25), "m2t": (10, 25), "m3t": (30, 25)}
LAY = {k: ly.layer(*v) for k, v in LAY.items()}

def pcell(name, **params):
    return ly.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})

NMOS15 = pcell("nmos", w="0.15u", l="0.13u", ng="1")
NMOS30 = pcell("nmos", w="0.3u", l="0.13u", ng="1")
NMOS75 = pcell("nmos", w="0.75u", l="0.13u", ng="1")
PMOS15 = pcell("pmos", w="0.15u", l="0.13u", ng="1")
PTAP = pcell("ptap1", w="0.7u", l="0.3u")   # Act.d 0.122 um2, pSD.k 0.25 um2
NTAP = pcell("ntap1", w="1u", l="0.6u")     # nBuLay 1 um at least (NBL.a)

def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAY[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

def place(cell, child, x, y, rot=0, mirror=False):
    cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rot, mirror, pya.DVector(x, y))))

def via1(cell, x, y):
    box(cell, "v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

def via2(cell, x, y):
    box(cell, "v2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

def polycon(cell, x, y):
    """A contact on a poly pad, centred at (x, y)."""
    box(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

def mirror_x(x1, x2, c=3.03):
    return c - x2, c - x1

# Bitcell half
# Nmos strip at y 1.0..1.3: BL | AXQ (WL) | Q | PDQ (QB) | VSSR, then the
# mirrored half VSSR | PDQB (Q) | QB | AXQB (WL) | BLB, about x = 1.515.
# Pmos at y 2.34..2.64: Q | PUQ (QB) | VDD and its mirror. Poly straight from
# the pull-down to the pull-up. The gap holds track A (y 1.48..1.74) and
# track B (y 1.92..2.18) for the cross-coupling.
def core_half(cell, right):
    """Devices, poly and local metal of one half; right = the half mirrored about x = 1.515."""
    t = (lambda x: 3.03 - x) if right else (lambda x: x)
    for child, x, y in ((NMOS15, 0.0, 1.0), (NMOS30, 0.57, 1.0), (PMOS15, 0.54, 2.34)):
        trans = pya.DTrans(pya.DTrans.M90, pya.DVector(3.03 - x, y)) if right else pya.DTrans(pya.DVector(x, y))
        cell.insert(pya.DCellInstArray(child.cell_index(), trans))
    def b(layer, x1, y1, x2, y2):
        box(cell, layer, t(x1), y1, t(x2), y2)
    b("poly", 0.91, 1.30, 1.04, 2.34)         # pull-down gate up to the pull-up
    b("poly", 0.37, 0.55, 0.50, 1.00)         # access gate down to its WL pad
    b("poly", 0.285, 0.55, 0.585, 0.85)
    b("cont", 0.355, 0.62, 0.515, 0.78)
    b("m1", 0.61, 1.00, 0.80, 2.62)           # Q (QB) vertical, nmos to pmos
    b("m1", 1.15, 0.30, 1.31, 1.30)           # pull-down source to the VSSR rail
    b("m1", 0.04, 1.00, 0.26, 1.45)           # bitline contact pad

def core_common(cell):
    box(cell, "m1", -0.105, 0.10, XE, 0.38)        # VSSR rail
    box(cell, "m1", -0.105, 2.81, XE, 2.95)        # VDD rail (0.28 wide with its mirror)
    box(cell, "nwell", -0.105, 2.03, XE, 2.95)
    box(cell, "m3", -0.105, 0.55, XE, 0.85)        # WL
    box(cell, "m2", 3.205, 0.0, 3.425, H)          # VDD shield between this column and the next
    via1(cell, 3.315, 2.95)
    box(cell, "psd", 0.36, 2.115, 2.67, 2.95)      # one pSD over both pull-ups and their mirror (pSD.b)
    # pad on polyL (x 0.91..1.04), track A, and on polyR, track B
    box(cell, "poly", 0.91, 1.46, 1.21, 1.76)
    box(cell, "cont", 0.98, 1.53, 1.14, 1.69)
    box(cell, "poly", 1.82, 1.90, 2.12, 2.20)
    box(cell, "cont", 1.89, 1.97, 2.05, 2.13)

def wl_stack(cell, x_stub0, x_stub1, xv):
    box(cell, "m1", x_stub0, 0.59, x_stub1, 0.81)
    via1(cell, xv, 0.70)
    box(cell, "m2", xv - 0.2, 0.50, xv + 0.2, 0.90)
    via2(cell, xv, 0.70)

BIT = ly.create_cell("bitcell_core")
core_half(BIT, False)
core_half(BIT, True)
core_common(BIT)
box(BIT, "m1", 1.18, 2.36, 1.34, 2.95)          # VDDa to rail
box(BIT, "m1", 1.69, 2.36, 1.85, 2.95)          # VDDb to rail
box(BIT, "m1", 0.98, 1.48, 2.42, 1.74)          # track A: QB to polyL
box(BIT, "m1", 0.61, 1.92, 2.05, 2.18)          # track B: Q to polyR
wl_stack(BIT, 0.305, 0.945, 0.80)
wl_stack(BIT, 2.085, 2.725, 2.23)
for x in (0.15, 2.88):                          # BL and BLB
    via1(BIT, x, 1.15)
    box(BIT, "m2", x - 0.11, 0.0, x + 0.11, H)

# Tracking cell
# Same devices, poly and contacts. Left half live: AXQ (TS, WL, Q), PDQ (Q,
# TEN, VSSR), PUQ (Q, TEN, CUT): the pull-up source stays off the VDD rail.
# Right half: every node on VSSR, so its three devices are shorted dummies.
TRK = ly.create_cell("trackcell_core")
core_half(TRK, False)
core_half(TRK, True)
core_common(TRK)
box(TRK, "m1", 1.18, 2.00, 1.34, 2.62)          # CUT: the pull-up source alone
box(TRK, "m1", 1.69, 2.36, 2.42, 2.62)          # VDDb to QB' (dummy)
box(TRK, "m1", 1.89, 1.92, 2.42, 2.18)          # polyR to QB (dummy)
box(TRK, "m1", 2.23, 1.02, 2.96, 1.28)          # QB to c4 (dummy)
box(TRK, "m1", 2.465, 0.30, 2.96, 0.81)         # AXQB gate and c4 to VSSR
box(TRK, "m1", 2.80, 0.30, 2.96, 1.28)
wl_stack(TRK, 0.305, 0.945, 0.80)
# TEN: polyL contact, via up, M2 across to the TEN line at x 2.88
box(TRK, "m1", 0.98, 1.48, 1.50, 1.74)
via1(TRK, 1.35, 1.61)
box(TRK, "m2", 1.20, 1.48, 2.99, 1.74)
box(TRK, "m2", 2.77, 0.0, 2.99, H)
# TS: c0 up to the M3 strap
via1(TRK, 0.15, 1.15)
box(TRK, "m2", 0.045, 0.95, 0.30, 2.25)
via2(TRK, 0.15, 2.05)
box(TRK, "m3", -0.105, 1.90, XE, 2.20)        # TS, 1 um from WL

# Tap strap
def tap_strap(name, spine):
    c = ly.create_cell(name)
    box(c, "m1", 0, 0.10, WT, 0.38)
    box(c, "m1", 0, 2.81, WT, 2.95)
    box(c, "nwell", 0, 2.03, WT, 2.95)
    box(c, "m3", 0, 0.55, WT, 0.85)
    place(c, PTAP, 0.60, 1.00)
    box(c, "m1", 0.845, 0.95, 1.055, 1.40)
    via1(c, 0.95, 1.15)
    box(c, "m2", 0.84, 0.0, 1.06, H)            # VSUB
    box(c, "m2", WT - 0.29, 0.0, WT - 0.07, H)  # VDD shield beside the next block's BL0 or BL8
    via1(c, WT - 0.18, 2.95)
    if spine:
        via1(c, 0.26, 2.95)
        box(c, "m2", 0.15, 0.0, 0.37, H)        # VDD spine, away from BL0
    return c

TAPE = tap_strap("strap_edge", True)
TAPM = tap_strap("strap_tap", False)

# Select strap
# Select NMOS turned by 90 degrees, drain on the VDD edge, where the mirrored
# row's select shares it; the reset NMOS below it; ptap, and the ntap of the
# right block in the NWell at the right. VDD crosses on Metal3.
SEL = ly.create_cell("strap_select")
D = 2.0             # the select and reset sit right of the tracking block's ntap
def sb(layer, x1, y1, x2, y2):
    box(SEL, layer, x1 + D, y1, x2 + D, y2)
box(SEL, "m1", 0, 0.10, WR, 0.38)               # VSSR
box(SEL, "m3", 0, 0.55, WR, 0.85)               # WL
box(SEL, "m3", 0, 1.90, D + 1.95, 2.20)         # TS end
box(SEL, "nwell", 0, 2.03, 1.6, 2.95)           # the tracking block's NWell and its ntap
box(SEL, "nwell", D + 3.0, 2.03, WR, 2.95)      # the right block's NWell and its ntap
box(SEL, "m1", 0, 2.81, D + 0.55, 2.95)         # VDD rail, left piece
box(SEL, "m1", D + 3.45, 2.81, WR, 2.95)        # VDD rail, right piece
for xv in (D + 0.3, D + 3.95):
    via1(SEL, xv, 2.95)
    via2(SEL, xv, 2.95)
    box(SEL, "m2", xv - 0.2, 2.75, xv + 0.2, 2.95)
sb("m3", 0.1, 2.75, 4.15, 2.95)                 # VDD bridge over the select
# Select NMOS turned by 90 degrees: active x 1.6..2.35, source y 2.29..2.59,
# gate 2.63..2.76, drain 2.80..3.10 across the VDD edge, where the mirrored
# row's select shares it (one drain to RBL for rows 2m and 2m+1).
SEL.insert(pya.DCellInstArray(NMOS75.cell_index(), pya.DTrans(pya.DTrans.R90, pya.DVector(D + 2.35, 2.29))))
sb("m1", 1.6, 2.84, 2.40, 2.95)                 # drain
via1(SEL, D + 2.21, 2.95)
sb("m2", 2.10, 0.0, 2.32, H)                    # RBL
sb("poly", 2.40, 2.63, 2.62, 2.76)              # gate to its pad
polycon(SEL, D + 2.70, 2.695)
sb("m1", 2.59, 0.57, 2.81, 2.825)               # gate down to WL
via1(SEL, D + 2.70, 1.00)
sb("m2", 2.60, 0.45, 2.80, 1.20)
via2(SEL, D + 2.70, 0.70)
sb("m1", 1.645, 1.14, 1.855, 2.52)              # source (TS) down to the reset drain
# Reset NMOS turned by 90 degrees: source y 0.55..0.85 (VSSR), gate 0.92..1.05
# (IDLE), drain 1.12..1.42 (TS), active x 1.6..1.9.
SEL.insert(pya.DCellInstArray(NMOS15.cell_index(), pya.DTrans(pya.DTrans.R90, pya.DVector(D + 1.9, 0.55))))
sb("m1", 1.67, 0.30, 1.83, 0.78)                # source to VSSR
sb("poly", 0.85, 0.92, 1.55, 1.05)              # gate to its pad
polycon(SEL, D + 0.95, 0.985)
sb("m1", 0.82, 0.80, 1.08, 1.20)
via1(SEL, D + 0.95, 0.985)
sb("m2", 0.84, 0.0, 1.06, H)                    # IDLE
via1(SEL, D + 1.75, 1.75)                       # TS stack
sb("m2", 1.65, 1.15, 1.85, 2.25)
via2(SEL, D + 1.75, 2.05)
place(SEL, PTAP, D + 3.00, 1.00)
sb("m1", 3.245, 0.95, 3.455, 1.40)
via1(SEL, D + 3.35, 1.15)
sb("m2", 3.24, 0.0, 3.46, H)                    # VSUB
box(SEL, "m2", WR - 0.29, 0.0, WR - 0.07, H)    # VDD shield beside BL8
via1(SEL, WR - 0.18, 2.95)

# Array
ARRAY = ly.create_cell("array")
columns = []                                    # (kind, x of the cell origin)
x = 0.0
def add(kind, width, offset=0.0):
    global x
    columns.append((kind, x + offset))
    x += width
add("edge", WT)
for j in range(8):
    add("bit", W, 0.105)
add("tap", WT)
for j in range(TRACK):
    add("trk", W, 0.105)
add("sel", WR)
for j in range(8):
    add("bit", W, 0.105)
add("tap", WT)
XMAX = x
YMAX = ROWS * H
CELL = {"edge": TAPE, "bit": BIT, "tap": TAPM, "trk": TRK, "sel": SEL}

for i in range(ROWS):
    for kind, cx in columns:
        if i % 2 == 0:
            trans = pya.DTrans(pya.DVector(cx, i * H))
        else:
            trans = pya.DTrans(pya.DTrans.M0, pya.DVector(cx, (i + 1) * H))
        ARRAY.insert(pya.DCellInstArray(CELL[kind].cell_index(), trans))
for m in range(ROWS // 2):                      # one ntap per row pair and strap, on the VDD edge
    yv = (2 * m + 1) * H
    for kind, cx in columns:
        if kind in ("edge", "tap"):
            place(ARRAY, NTAP, cx + 0.45, yv - 0.30)
        elif kind == "sel":
            place(ARRAY, NTAP, cx + 0.30, yv - 0.30)
            place(ARRAY, NTAP, cx + D + 3.65, yv - 0.30)

# VSUB lines of the four straps joined by Metal3 above the top row
vsub_x = [cx + 0.95 for kind, cx in columns if kind in ("edge", "tap")] + \
         [cx + D + 3.35 for kind, cx in columns if kind == "sel"]
for xv in vsub_x:
    box(ARRAY, "m2", xv - 0.11, YMAX, xv + 0.11, YMAX + 0.70)
    via2(ARRAY, xv, YMAX + 0.45)
box(ARRAY, "m3", min(vsub_x) - 0.2, YMAX + 0.25, max(vsub_x) + 0.2, YMAX + 0.65)

# Labels
def label(layer, text, x, y):
    ARRAY.shapes(LAY[layer]).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))

bit_x = [cx for kind, cx in columns if kind == "bit"]
trk_x = [cx for kind, cx in columns if kind == "trk"]
sel_x = [cx for kind, cx in columns if kind == "sel"][0]
edge_x = columns[0][1]
for j, cx in enumerate(bit_x):
    label("m2t", f"BL{j}", cx + 0.15, 0.2)
    label("m2t", f"BLB{j}", cx + 2.88, 0.2)
for j, cx in enumerate(trk_x):
    label("m2t", f"TEN{j}", cx + 2.88, 0.2)
label("m2t", "RBL", sel_x + D + 2.21, 0.2)
label("m2t", "IDLE", sel_x + D + 0.95, 0.2)
label("m2t", "VSUB", edge_x + 0.95, 0.2)
label("m1t", "VDD", edge_x + 0.3, H)
for i in range(ROWS):
    yr = i * H if i % 2 == 0 else (i + 1) * H
    sgn = 1 if i % 2 == 0 else -1
    label("m1t", f"VSSR{i}", edge_x + 0.3, yr + sgn * 0.24)
    label("m3t", f"WL{i}", edge_x + 0.3, yr + sgn * 0.70)
# VSS reaches no device in the array: its port is kept on a piece of Metal1
box(ARRAY, "m1", edge_x + 0.2, -0.80, edge_x + 0.6, -0.50)
label("m1t", "VSS", edge_x + 0.4, -0.65)

# Cells checked on their own
def alone(name, core, ports):
    top = ly.create_cell(name)
    place(top, core, 0, 0)
    place(top, PTAP, 1.165, -0.90)              # substrate tie (VSUB) below the cell
    box(top, "m1", 1.41, -0.95, 1.62, -0.50)
    box(top, "nwell", XE, 2.03, 4.70, 3.60)     # an ntap for the NWell at the right
    box(top, "m1", -0.105, 2.81, 4.50, 3.10)    # the VDD rail, as wide as with its mirror
    place(top, NTAP, 3.40, 2.65)
    box(top, "m2", 3.205, 2.95, 3.425, 3.10)    # the shield's via, whole as with the mirror
    via1(top, 3.315, 2.95)
    for layer, text, px, py in ports + [("m1t", "VSUB", 1.515, -0.70), ("m1t", "VDD", 3.9, 2.9),
                                       ("m1t", "VSSR", 1.515, 0.24), ("m3t", "WL", 1.515, 0.70)]:
        top.shapes(LAY[layer]).insert(pya.DText(text, pya.DTrans(pya.DVector(px, py))))
    return top

BIT_ALONE = alone("bitcell", BIT, [("m2t", "BL", 0.15, 0.2), ("m2t", "BLB", 2.88, 0.2)])
TRK_ALONE = alone("trackcell", TRK, [("m3t", "TS", 1.515, 2.05), ("m2t", "TEN", 2.88, 0.2)])

os.makedirs(OUT, exist_ok=True)
for top in (ARRAY, BIT_ALONE, TRK_ALONE):
    opt = pya.SaveLayoutOptions()
    opt.gds2_write_timestamps = False               # the same GDS from every run
    opt.select_cell(top.cell_index())
    ly.write(os.path.join(OUT, top.name + ".gds"), opt)
print(f"array {XMAX:.3f} x {YMAX:.3f} um written to {OUT}")
