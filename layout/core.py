# ==========================================================================
# core.py    Kazmix core layout, mirror-image I and Q halves
# ==========================================================================
# klayout -zz -r layout/core.py  (KLAYOUT_PATH = the kit's libs.tech/klayout)
# Coordinates in um. One half (I) is drawn left of the axis x = 0 in cell core_half; Q is
# the same cell mirrored about the axis, so both channels see the same wires. Nets shared
# by the halves (BP BN VSS VDD) cross the axis; pins and their stubs are drawn in the top cell.
import os
import pya

KIT = os.environ.get("PDK_ROOT", "/opt/pdk")
if not os.path.isdir(os.path.join(KIT, "libs.ref")):
    KIT = os.path.join(KIT, "ihp-sg13g2")
NPN_GDS = os.path.join(KIT, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
OUT = os.environ.get("CORE_GDS", "build/gds/core.gds")

# ---- device sizes (cells/gm.sp, quad.sp, bleed.sp) ----------------------------------------
GM_RE_W = 6.0        # gm emitter rppd w: 59 ohm with GM_RE_L, 14.8 mV at 0.25 mA
GM_RE_L = 1.1        # gm emitter rppd l
NEUT_MIM = 4.3       # neutralization MIM side: 28.4 fF, the 16 units' Cbc
BLEED_W = 16.0       # bleed PMOS total width: 2.2 mA at Vsg 1.04 V
BLEED_L = 0.13       # minimum L: least tail capacitance
BLEED_NG = 8         # fingers of 2 um
BLEED_MIM = 5.0      # cross-coupling MIM side: 38 fF, coupling 0.65
BLEED_RG_W = 1.0     # gate rppd w: 2.4 kohm with BLEED_RG_L, gate RC 0.14 ns
BLEED_RG_L = 9.0     # gate rppd l

# ---- placement ----------------------------------------------------------------------------
PITCH = 7.0          # HBT column pitch: ring 6.3 um plus the emitter resistor's 6.4 um
GM_COLS = 8          # 4 rows of 8 units a transconductor
GM_ROWS = 4
GM_X0 = -10.0        # first column, right of it the base spines
ROW_SIDES = "PNNP"   # one side a row, common-centroid in y; P and N wires never run side by side
QUAD_X0 = -71.0      # quad row, left of the collector spines
QUAD_ORDER = (("IFP", "LOP", "TP"), ("IFN", "LON", "TP"), ("IFN", "LOP", "TN"), ("IFP", "LON", "TN"))
EDGE = -101.0        # outer edge of a half

# buses inside an HBT row (offsets from the row's y)
Y_B1, Y_B2 = -1.9, -2.8      # base buses on Metal3 (quad: LOP, LON)
Y_C1, Y_C2 = 1.9, 3.0        # collector buses on Metal3 (quad: IFP, IFN)
BUS_W = 0.5                  # base and LO buses: RF, kept narrow for low capacitance
CBUS_W = 0.6                 # collector and IF buses: 1 mA a row, narrow for the tail tank

L = {}                       # name -> layer index
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
          "NWell": (31, 0), "M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0),
          "M5": (67, 0), "TM1": (126, 0), "V1": (19, 0), "V2": (29, 0), "V3": (49, 0),
          "V4": (66, 0), "TV1": (125, 0)}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
VIAS = ["V1", "V2", "V3", "V4", "TV1"]

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
for name, (layer, dtype) in LAYERS.items():
    L[name] = ly.layer(layer, dtype)


# ---- drawing helpers ----------------------------------------------------------------------
def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(L[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, layer, x1, y1, x2, y2, w):
    """Straight horizontal or vertical wire of width w, ends extended by w/2."""
    h = w / 2
    box(cell, layer, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


def cuts(cell, via, x1, y1, x2, y2):
    """Fill a rectangle with via cuts; the metals around must enclose it."""
    size, space, margin = (0.42, 0.42, 0.0) if via == "TV1" else (0.19, 0.22, 0.0)
    nx = max(1, int((x2 - x1 - 2 * margin + space) // (size + space)))
    ny = max(1, int((y2 - y1 - 2 * margin + space) // (size + space)))
    x0 = (x1 + x2) / 2 - (nx * size + (nx - 1) * space) / 2
    y0 = (y1 + y2) / 2 - (ny * size + (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            box(cell, via, x, y, x + size, y + size)


def stack(cell, x, y, bottom, top, w=0.5, h=0.5):
    """Via stack centred at (x, y) from metal `bottom` to metal `top`, pads w x h."""
    i0, i1 = METALS.index(bottom), METALS.index(top)
    for k in range(i0, i1 + 1):
        m = METALS[k]
        pw, ph = (max(w, 1.7), max(h, 1.7)) if m == "TM1" else (w, h)
        if m == "M5" and i1 == 5:
            pw, ph = max(w, 0.9), max(h, 0.9)
        box(cell, m, x - pw / 2, y - ph / 2, x + pw / 2, y + ph / 2)
    for k in range(i0, i1):
        v = VIAS[k]
        if v == "TV1":
            cuts(cell, v, x - 0.35, y - 0.35, x + 0.35, y + 0.35)
        else:
            cuts(cell, v, x - w / 2 + 0.1, y - h / 2 + 0.1, x + w / 2 - 0.1, y + h / 2 - 0.1)


def pcell(name, **params):
    return ly.create_cell(name, "SG13_dev", {k: (v if isinstance(v, int) else f"{v:g}u") for k, v in params.items()})


def place(parent, child, x, y, mirror=False):
    t = pya.DCplxTrans(1.0, 180.0 if mirror else 0.0, mirror, x, y)   # mirror: x -> -x
    parent.insert(pya.DCellInstArray(child.cell_index(), t))


def dbox(cell, layer_name):
    return pya.Region(cell.begin_shapes_rec(L[layer_name])).bbox().to_dtype(ly.dbu)


# ---- kit cells ----------------------------------------------------------------------------
kit = pya.Layout()
kit.read(NPN_GDS)
npn = ly.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))

re_gm = pcell("rppd", w=GM_RE_W, l=GM_RE_L)
neut = pcell("cmim", w=NEUT_MIM, l=NEUT_MIM)
pmos = pcell("pmos", w=BLEED_W, l=BLEED_L, ng=BLEED_NG)
cmim_b = pcell("cmim", w=BLEED_MIM, l=BLEED_MIM)
rg = pcell("rppd", w=BLEED_RG_W, l=BLEED_RG_L)
ptap = pcell("ptap1", w=1.0, l=1.0)
ntap = pcell("ntap1", w=1.0, l=1.0)

half = ly.create_cell("core_half")
top = ly.create_cell("core")


# ---- one HBT with its row connections -----------------------------------------------------
def hbt(x, y, base_y, coll_y, emit_to=None, fill_left=True):
    """npn13G2 at (x, y): base via on the Metal3 bus at base_y, collector via on coll_y.
    The emitter (Metal2) runs down to emit_to (y), where the caller lands it."""
    place(half, npn, x, y)
    # rings of neighbours closer than pSD.b: fill the gap
    if fill_left:
        box(half, "pSD", x - PITCH + 3.3, y - 3.33, x - 3.3, y + 3.78)
    # base: Metal1 strip out to the left, stub to the bus
    box(half, "M1", x - 2.4, y - 1.25, x - 0.9, y - 1.01)
    box(half, "M1", x - 2.4, min(y + base_y - 0.25, y - 1.25), x - 1.9, y - 1.01)
    stack(half, x - 2.15, y + base_y, "M1", "M3")
    # collector: Metal1 strip out to the right, stub to the bus
    box(half, "M1", x + 0.9, y + 1.01, x + 2.4, y + 1.25)
    box(half, "M1", x + 1.9, y + 1.01, x + 2.4, max(y + coll_y + 0.25, y + 1.25))
    stack(half, x + 2.15, y + coll_y, "M1", "M3")
    # emitter: Metal2 down from the device's emitter plate
    if emit_to is not None:
        box(half, "M2", x - 0.4, emit_to, x + 0.4, y)


# ==== transconductor ========================================================================
re_box = re_gm.dbbox()                      # rppd: contacts at its bottom and top ends
RE_GAP = 0.6                                # resistor pSD to the HBT ring
RING_BOTTOM, RING_TOP = -3.33, 3.78         # npn13G2 ring pSD
re_y = RING_BOTTOM - RE_GAP - re_box.top    # resistor origin below its HBT
re_top_contact = re_y + GM_RE_L + 0.28      # centre of its upper Metal1 terminal
re_bot_contact = re_y - 0.28
rail_y1, rail_y2 = re_bot_contact - 0.6, re_bot_contact + 0.15
ROW_PITCH = RING_TOP + 0.5 - (re_y + re_box.bottom)

gm_x = [GM_X0 - PITCH * c for c in range(GM_COLS)]
row_y = [-ROW_PITCH * r for r in range(GM_ROWS)]
x_bp, x_bn = -3.0, -6.5                      # base spines (Metal4), apart: little P-N coupling
x_cp, x_cn = gm_x[-1] - 3.6, gm_x[-1] - 7.1  # collector spines (Metal4)
x_vss = -5.0                                 # VSS strap (Metal2) and ptaps, under the base spines
SPINE_W = 1.0

for r, y in enumerate(row_y):
    xb, xc = (x_bp, x_cp) if ROW_SIDES[r] == "P" else (x_bn, x_cn)
    for c, x in enumerate(gm_x):
        hbt(x, y, Y_B1, Y_C1, emit_to=y + re_top_contact - 0.2, fill_left=c < GM_COLS - 1)
        place(half, re_gm, x - GM_RE_W / 2, y + re_y)
        cuts(half, "V1", x - 0.35, y + re_top_contact - 0.1, x + 0.35, y + re_top_contact + 0.1)
    # row buses: bases to the right-hand spines, collectors to the left-hand ones
    wire(half, "M3", gm_x[-1] - 2.4, y + Y_B1, xb, y + Y_B1, BUS_W)
    wire(half, "M3", gm_x[0] + 2.4, y + Y_C1, xc, y + Y_C1, CBUS_W)
    stack(half, xb, y + Y_B1, "M3", "M4", SPINE_W, BUS_W)
    stack(half, xc, y + Y_C1, "M3", "M4", SPINE_W, CBUS_W)
    # VSS rail under the resistors, a ptap at its outer end
    box(half, "M1", gm_x[-1] - 3.5, y + rail_y1, x_vss + 0.5, y + rail_y2)
    place(half, ptap, x_vss - 0.5, y + rail_y1)
    stack(half, x_vss, y + (rail_y1 + rail_y2) / 2, "M1", "M2", 1.0, 0.6)

gm_bottom = row_y[-1] + rail_y1
Y_VSS = gm_bottom - 1.4                     # VSS bar, crosses the axis (Metal2)
wire(half, "M2", x_vss, row_y[0] + rail_y2, x_vss, Y_VSS, 1.0)
wire(half, "M2", x_vss, Y_VSS, 0.0, Y_VSS, 1.0)

# neutralization MIMs below the array: XNP (BP over CN), XNN (BN over CP)
nb = neut.dbbox()
nx = x_cp + SPINE_W / 2 - nb.left
ny_p = Y_VSS - 1.5 - nb.top
ny_n = ny_p + nb.bottom - 2.0 - nb.top
tm_c = NEUT_MIM / 2                         # the top plate's centre line
for my, coll, base, xb in ((ny_p, x_cn, "BP", x_bp), (ny_n, x_cp, "BN", x_bn)):
    place(half, neut, nx, my)
    yc = my + tm_c
    box(half, "M5", coll - SPINE_W / 2, yc - 0.6, nx + nb.left + 0.1, yc + 0.6)
    stack(half, coll, yc, "M4", "M5", SPINE_W, 1.2)
    # the top plate runs to the axis as the base line (TopMetal1), met by the base spine
    box(half, "TM1", nx + 0.26, yc - 0.82, 0.0, yc + 0.82)
    stack(half, xb, yc, "M4", "TM1", SPINE_W, 1.0)
Y_BP, Y_BN = ny_p + tm_c, ny_n + tm_c

# spines, each from its first row down to its neutralization MIM
top_y = row_y[0] + Y_C2
first = {s: row_y[ROW_SIDES.index(s)] for s in "PN"}
wire(half, "M4", x_bp, first["P"] + Y_B1, x_bp, Y_BP, SPINE_W)
wire(half, "M4", x_bn, first["N"] + Y_B1, x_bn, Y_BN, SPINE_W)
wire(half, "M4", x_cp, first["P"] + Y_C1, x_cp, Y_BN, SPINE_W)
wire(half, "M4", x_cn, first["N"] + Y_C1, x_cn, Y_BP, SPINE_W)

# ==== quad ==================================================================================
yq = row_y[1]
Y_TP, Y_TN = yq - 4.6, yq - 6.6             # tail buses (Metal3), 1.2 um apart
TAIL_W = 0.8
quad_x = [QUAD_X0 - PITCH * q for q in range(4)]
for x, (coll, base, tail) in zip(quad_x, QUAD_ORDER):
    by = Y_B1 if base == "LOP" else Y_B2
    cy = Y_C1 if coll == "IFP" else Y_C2
    ty = Y_TP if tail == "TP" else Y_TN
    hbt(x, yq, by, cy, emit_to=ty - TAIL_W / 2, fill_left=x != quad_x[-1])
    cuts(half, "V2", x - 0.4, ty - 0.3, x + 0.4, ty + 0.3)
x_ifp, x_ifn = quad_x[-1] - 4.0, quad_x[-1] - 5.6
Y_TOP = top_y + 2.6
wire(half, "M3", quad_x[0] - 2.4, yq + Y_B1, EDGE, yq + Y_B1, BUS_W)
wire(half, "M3", quad_x[0] - 2.4, yq + Y_B2, EDGE, yq + Y_B2, BUS_W)
wire(half, "M3", quad_x[0] + 2.4, yq + Y_C1, x_ifp, yq + Y_C1, CBUS_W)
wire(half, "M3", quad_x[0] + 2.4, yq + Y_C2, x_ifn, yq + Y_C2, CBUS_W)
stack(half, x_ifp, yq + Y_C1, "M3", "M4", SPINE_W, CBUS_W)
stack(half, x_ifn, yq + Y_C2, "M3", "M4", SPINE_W, CBUS_W)
wire(half, "M4", x_ifp, yq + Y_C1, x_ifp, Y_TOP, SPINE_W)
wire(half, "M4", x_ifn, yq + Y_C2, x_ifn, Y_TOP, SPINE_W)

# tails: from the collector spines past the quad and bleed to the edge
wire(half, "M3", x_cp, Y_TP, EDGE, Y_TP, TAIL_W)
wire(half, "M3", x_cn, Y_TN, EDGE, Y_TN, TAIL_W)
stack(half, x_cp, Y_TP, "M3", "M4", SPINE_W, TAIL_W)
stack(half, x_cn, Y_TN, "M3", "M4", SPINE_W, TAIL_W)

# ==== bleed pair ============================================================================
pb = pmos.dbbox()
yp = Y_TN - TAIL_W / 2 - 4.0                # PMOS active bottom
pw = BLEED_W / BLEED_NG                     # finger width
p_act = 0.51 * BLEED_NG + 0.30              # active length of the PCell's fingers
gate_y = yp - 0.37                          # gate Metal1 bar centre
vdd_y = yp + pw + 0.9                       # VDD rail centre (Metal1)
mb = cmim_b.dbbox()
rb = rg.dbbox()
m_y = gate_y - 1.0 - mb.top                 # MIM origin, its Metal5 under the gate bar
r_y = gate_y - (BLEED_RG_L + 0.28)          # gate resistor origin: upper terminal on the gate bar
vgb_y = r_y - 0.28                          # its lower terminal and the VGB rail
px = {"1": QUAD_X0 - 5.0, "2": QUAD_X0 - 20.0}   # PMOS origins: 1 drains to TP, 2 to TN
rx = {"1": px["1"] + p_act + 1.8, "2": px["2"] - 1.8 - BLEED_RG_W}
for k, drain_y, cross_y in (("1", Y_TP, Y_TN), ("2", Y_TN, Y_TP)):
    x0 = px[k]
    place(half, pmos, x0, yp)
    # sources (even strips) up to the VDD rail, drains (odd) by Via1 to a Metal2 bar
    for s in range(BLEED_NG + 1):
        sx = x0 + 0.07 + 0.51 * s
        if s % 2 == 0:
            box(half, "M1", sx, yp + pw - 0.1, sx + 0.16, vdd_y)
        else:
            box(half, "M1", sx - 0.05, yp + 0.2, sx + 0.21, yp + pw - 0.2)
            cuts(half, "V1", sx - 0.015, yp + 0.3, sx + 0.175, yp + pw - 0.3)
    box(half, "M2", x0, yp + 0.2, x0 + p_act - 0.05, yp + pw - 0.2)
    dx = x0 + 2.4
    wire(half, "M2", dx, yp + 0.2, dx, drain_y, 0.8)
    cuts(half, "V2", dx - 0.4, drain_y - 0.3, dx + 0.4, drain_y + 0.3)
    # gates: poly bar with contacts, Metal1 bar out to the gate resistor
    box(half, "GatPoly", x0 + 0.1, yp - 0.56, x0 + p_act - 0.1, yp - 0.1)
    for g in range(BLEED_NG):
        gx = x0 + 0.325 + 0.51 * g
        box(half, "Cont", gx, yp - 0.45, gx + 0.16, yp - 0.29)
    box(half, "M1", min(x0 + 0.2, rx[k]), yp - 0.5, max(x0 + p_act - 0.2, rx[k] + BLEED_RG_W), yp - 0.24)
    # cross-coupling MIM under the PMOS: bottom plate = gate, top plate to the other tail
    mx = x0 + p_act / 2 - BLEED_MIM / 2
    place(half, cmim_b, mx, m_y)
    gx = x0 + 0.5
    box(half, "M1", gx - 0.25, yp - 0.5, gx + 0.25, gate_y - 0.6)
    stack(half, gx, gate_y - 0.6, "M1", "M5")
    box(half, "M5", gx - 0.3, gate_y - 0.6, gx + 0.3, m_y + mb.top)
    tx = mx + BLEED_MIM / 2
    box(half, "TM1", tx - 0.82, m_y + BLEED_MIM / 2, tx + 0.82, cross_y)
    stack(half, tx, cross_y, "M3", "TM1", 1.2, TAIL_W)
    # gate resistor from VGB, over the n-well (its body is VDD)
    place(half, rg, rx[k], r_y)

# VDD rail with its n-well tap, VGB rail, n-well over PMOS and gate resistors
x_vdd = EDGE + 1.0
box(half, "M1", x_vdd - 0.5, vdd_y - 0.3, px["1"] + p_act, vdd_y + 0.3)
place(half, ntap, (px["1"] + px["2"] + p_act) / 2 - 0.5, vdd_y - 0.9)   # within 20 um of both PMOS (LU.a)
box(half, "M1", EDGE, vgb_y - 0.3, rx["1"] + BLEED_RG_W, vgb_y + 0.15)
box(half, "NWell", EDGE - 1.0, vgb_y - 1.0, rx["1"] + BLEED_RG_W + 0.8, vdd_y + 0.9)
Y_VDD = Y_BN - 5.0                          # VDD bar, crosses the axis (Metal2)
stack(half, x_vdd, vdd_y, "M1", "M2", 1.0, 0.6)
wire(half, "M2", x_vdd, vdd_y, x_vdd, Y_VDD, 1.0)
wire(half, "M2", x_vdd, Y_VDD, 0.0, Y_VDD, 1.0)

# ==== top: both halves, pins ================================================================
place(top, half, 0, 0)
place(top, half, 0, 0, mirror=True)


def pin(name, layer, x, y, w=1.0, h=1.0):
    lay, _ = LAYERS[layer]
    for dt in (2,):
        top.shapes(ly.layer(lay, dt)).insert(pya.DBox(x - w / 2, y - h / 2, x + w / 2, y + h / 2))
    for dt in (2, 25):
        top.shapes(ly.layer(lay, dt)).insert(pya.DText(name, x, y))
    top.shapes(L[layer]).insert(pya.DBox(x - w / 2, y - h / 2, x + w / 2, y + h / 2))


# stubs from each half's buses to its edge, one set a side
for s, ch in ((1, "I"), (-1, "Q")):
    edge = s * (EDGE - 1.0)
    for net, y, layer, w in (("T%sP" % ch, Y_TP, "M3", TAIL_W), ("T%sN" % ch, Y_TN, "M3", TAIL_W),
                             ("L%sP" % ch, yq + Y_B1, "M3", BUS_W), ("L%sN" % ch, yq + Y_B2, "M3", BUS_W),
                             ("VGB%s" % ch, vgb_y - 0.075, "M1", 0.45)):
        wire(top, layer, s * EDGE, y, edge, y, w)
        pin(net, layer, edge, y, 0.8, w)
    for net, x in (("IF%sP" % ch, x_ifp), ("IF%sN" % ch, x_ifn)):
        wire(top, "M4", s * x, Y_TOP, s * x, Y_TOP + 1.0, SPINE_W)
        pin(net, "M4", s * x, Y_TOP + 1.0, SPINE_W, 0.8)
pin("BP", "TM1", 0.0, Y_BP, 1.64, 1.64)
pin("BN", "TM1", 0.0, Y_BN, 1.64, 1.64)
pin("VSS", "M2", 0.0, Y_VSS, 1.0, 1.0)
pin("VDD", "M2", 0.0, Y_VDD, 1.0, 1.0)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
bb = top.dbbox()
print(f"core: {bb.width():.1f} x {bb.height():.1f} um -> {OUT}")

# ---- picture for the datasheet ----
png = os.environ.get("CORE_PNG")
if png:
    view = pya.LayoutView()
    view.load_layout(OUT, 0)
    lyp = os.path.join(KIT, "libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, 1000, 340)
    print(f"picture -> {png}")
