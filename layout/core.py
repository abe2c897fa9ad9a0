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
BLEED_W = 22.0       # bleed PMOS total width, as bleed.sp
BLEED_L = 0.13       # minimum L: least tail capacitance
BLEED_NG = 11        # fingers of 2 um
BLEED_MIM = 5.0      # cross-coupling MIM side: 38 fF, coupling 0.65
BLEED_RG_W = 1.0     # gate rppd w: 2.4 kohm with BLEED_RG_L, gate RC 0.14 ns
BLEED_RG_L = 9.0     # gate rppd l

# ---- placement ----------------------------------------------------------------------------
PITCH = 7.0          # HBT column pitch: ring 6.3 um plus the emitter resistor's 6.4 um
GM_COLS = 8          # 8 columns; each side is one double row of 2 x 8 units
GM_X0 = -10.0        # first column, right of it the base spines
DR = 3.78            # HBT centre to the shared collector bus: the two rows' rings touch
RING = 3.33          # npn13G2 ring pSD below the centre (3.78 above)
TAIL = "M5"          # tail buses: least area and fringe capacitance of the thin metals
I_SIDE = 4.0         # mA DC a tail at most: the transconductor side current
J_MAX = 1.0          # mA/um, Metal2-5 at 125 C: the kit's 2 at 105 C halved (Black, n 2, Ea 0.9 eV),
                     # and likewise 0.2 mA a Via1-Via4 cut and 0.5 mA/um of Metal1
TAIL_W = 4.4         # tail bus from the last gm column to the bleed pair: I_SIDE, 10 % spare
C_X = 1.6            # collector stack right of the HBT centre: clear of the emitter's Metal2
COIL_W = 1.0         # bleed pair to the coil pin: only the P-N mismatch current (under 1 mA)
BUS_W = 0.5          # base buses
LINE_W = 0.5         # LO and IF lines of the quad
SPINE_W = 1.0
TM_W = 1.64          # TopMetal1 minimum width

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


def place(parent, child, x, y, mirror=False, flip=False):
    """mirror: x -> -x (the Q half); flip: y -> -y."""
    if mirror:
        t = pya.DCplxTrans(1.0, 180.0, True, x, y)
    else:
        t = pya.DCplxTrans(1.0, 0.0, flip, x, y)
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


# ---- one HBT ------------------------------------------------------------------------------
def hbt(x, y, s, fill_left=True):
    """npn13G2 at (x, y), mirrored in y for s = -1 (collector towards -y)."""
    place(half, npn, x, y, flip=s < 0)
    if fill_left:   # rings of neighbours closer than pSD.b: fill the gap
        box(half, "pSD", x - PITCH + 3.3, y - s * RING, x - 3.3, y + s * 3.78)


def sbox(layer, x1, y, s, dy1, x2, dy2):
    """Box between x1 and x2, from y + s*dy1 to y + s*dy2."""
    box(half, layer, x1, y + s * dy1, x2, y + s * dy2)


def scuts(via, x1, y, s, dy1, x2, dy2):
    y1, y2 = sorted((y + s * dy1, y + s * dy2))
    cuts(half, via, x1, y1, x2, y2)


def col_stack(x1, x2, y1, y2, bottom):
    """Via stack from metal `bottom` up to the tail bus over the rectangle, pads the same size."""
    y1, y2 = sorted((y1, y2))
    for k in range(METALS.index(bottom), METALS.index(TAIL)):
        if k > METALS.index(bottom):
            box(half, METALS[k], x1, y1, x2, y2)
        cuts(half, VIAS[k], x1, y1, x2, y2)


# ==== transconductors: P double row below y = 0, N double row above ===========================
re_box = re_gm.dbbox()
RE_GAP = 0.6                                # resistor pSD to the HBT ring
re_y = -RING - RE_GAP - re_box.top          # resistor origin below its HBT
re_top = re_y + GM_RE_L + 0.28              # centre of its upper terminal (emitter)
re_bot = re_y - 0.28                        # centre of its lower terminal (VSS)
rail_in, rail_out = re_bot + 0.15, re_bot - 0.6
YC = {"P": -(DR - rail_out), "N": DR - rail_out}   # collector buses; the inner rails meet at 0

emitters = []                               # (schematic net, x, y) of each unit's emitter
gm_x = [GM_X0 - PITCH * c for c in range(GM_COLS)]
x_bp, x_bn = -3.0, -6.5                      # base spines (Metal4), apart: little P-N coupling
x_ec = -5.0                                  # emitter-return strap (Metal2), under the spines
RAIL_END = -0.9                              # the rails stop short of the axis: ECI and ECQ stay apart
EC_OUT, EC_IN = 1.0, 0.6                     # rail bars past the Metal1 rail: 2.35 um, clear of the emitter stubs
Y_BPL, Y_BNL = YC["N"] + DR - rail_out + 2.4, YC["P"] - DR + rail_out - 2.4   # base lines
xq = gm_x[-1] - 7.5                          # quad column
p_act = 0.51 * BLEED_NG + 0.30               # bleed PMOS active length
rx = xq - 10.3                               # gate resistor, left of the quad's lines
px = rx - 1.8 - p_act                        # bleed PMOS origin
EDGE = px - 4.0                              # outer edge of a half

for side, xb in (("P", x_bp), ("N", x_bn)):
    yc = YC[side]
    for s in (1, -1):                        # lower row (collectors up), upper row (flipped)
        y = yc - s * DR
        for c, x in enumerate(gm_x):
            hbt(x, y, s, fill_left=c < GM_COLS - 1)
            # base: Metal1 out to the left, stub to the row's base bus
            sbox("M1", x - 2.4, y, s, -1.25, x - 0.9, -1.01)
            sbox("M1", x - 2.4, y, s, -2.15, x - 1.9, -1.01)
            stack(half, x - 2.15, y - s * 1.9, "M1", "M3")
            # collector: its 0.24 um Metal1 bar (0.18 mA alone) widened away from the emitter
            # where it carries more, 0.6 um (0.25 mA at 0.5 mA/um) out to the right; 4 cuts a
            # level up to the tail bus
            sbox("M1", x + 0.3, y, s, 1.01, x + C_X + 0.8, 1.61)
            col_stack(x + C_X, x + C_X + 0.8, y + s * 1.01, y + s * 1.61, "M1")
            # emitter: Metal2 down to its own rppd
            sbox("M2", x - 0.4, y, s, 0.0, x + 0.4, re_top - 0.2)
            place(half, re_gm, x - GM_RE_W / 2, y + s * re_y, flip=s < 0)
            emitters.append(("E%s%d" % (side, (0 if s > 0 else GM_COLS) + c + 1), x, y + s * re_top / 2))
            scuts("V1", x - 0.35, y, s, re_top - 0.1, x + 0.35, re_top + 0.1)
        wire(half, "M3", gm_x[-1] - 2.4, y - s * 1.9, xb, y - s * 1.9, BUS_W)
        stack(half, xb, y - s * 1.9, "M3", "M4", SPINE_W, BUS_W)
        # emitter-return rail under the resistors, short of the axis: Metal1 on the resistors'
        # ends, Metal2 and Metal3 bars over it for the row's 2 mA (4 mA where two rows meet)
        x_rail = gm_x[-1] - 3.5
        sbox("M1", x_rail, y, s, rail_out, RAIL_END, rail_in)
        for m in ("M2", "M3"):
            sbox(m, x_rail, y, s, rail_out - EC_OUT, RAIL_END, rail_in + EC_IN)
        scuts("V1", x_rail + 0.2, y, s, rail_out + 0.15, RAIL_END - 0.2, rail_in - 0.15)
        scuts("V2", x_rail + 0.2, y, s, rail_out + 0.15, RAIL_END - 0.2, rail_in - 0.15)
    # tail bus: a bar over each column's two collector stacks, joined by pieces as wide as
    # the current they carry (0.5 mA more at each column, 10 % spare)
    for c, x in enumerate(gm_x):
        box(half, TAIL, x + C_X, yc - DR + 1.01, x + C_X + 0.8, yc + DR - 1.01)
        w = TAIL_W if c == GM_COLS - 1 else max(0.6, 1.1 * I_SIDE * (c + 1) / GM_COLS / J_MAX)
        x_next = gm_x[c + 1] + C_X + 0.8 if c < GM_COLS - 1 else gm_x[-1] - 1.0
        box(half, TAIL, x_next, yc - w / 2, x + C_X, yc + w / 2)

# emitter return: one strap joining the three rails' bars; the ptaps sit on the axis (top cell)
Y_RAILS = (YC["P"] - DR + (rail_in + rail_out) / 2, 0.0, YC["N"] + DR - (rail_in + rail_out) / 2)
wire(half, "M2", x_ec, YC["P"] - DR + rail_out + 0.4, x_ec, YC["N"] + DR - rail_out - 0.4, 2.6)   # 2 mA an outer rail

# neutralization MIMs over the outer column, each on the other side's collector bus:
# XNP (BP over CN) over the N rows, XNN (BN over CP) over the P rows
xm = gm_x[-1]
for yc, toward, y_line in ((YC["N"], 1, Y_BPL), (YC["P"], -1, Y_BNL)):
    my = yc + 1.0 if toward > 0 else yc - 1.0 - NEUT_MIM
    place(half, neut, xm - NEUT_MIM / 2, my)
    box(half, "M5", xm - 0.5, yc - toward * 0.3, xm + 0.5, yc + toward * 0.5)
    box(half, "TM1", xm - TM_W / 2, my + NEUT_MIM / 2, xm + TM_W / 2, y_line)
    box(half, "TM1", xm - TM_W / 2, y_line - TM_W / 2, 0.0, y_line + TM_W / 2)
stack(half, x_bp, Y_BPL, "M4", "TM1", SPINE_W, 1.0)
stack(half, x_bn, Y_BNL, "M4", "TM1", SPINE_W, 1.0)
wire(half, "M4", x_bp, YC["P"] - DR - 1.9, x_bp, Y_BPL, SPINE_W)
wire(half, "M4", x_bn, YC["N"] + DR + 1.9, x_bn, Y_BNL, SPINE_W)

# tails beyond the gm rows: full width to the bleed pair, narrow from there to the coil pin
for yc in YC.values():
    box(half, TAIL, px, yc - TAIL_W / 2, gm_x[-1] - 1.0, yc + TAIL_W / 2)
    box(half, TAIL, EDGE, yc - COIL_W / 2, px, yc + COIL_W / 2)

# ==== quad: one column, TP pair on the P bus, TN pair on the N bus ==========================
QUAD = (("P", 1, "IFP", "LOP"), ("P", -1, "IFN", "LON"), ("N", 1, "IFN", "LOP"), ("N", -1, "IFP", "LON"))
x_line = {"IFP": xq - 4.2, "IFN": xq - 5.4, "LOP": xq - 6.6, "LON": xq - 7.8}
Y_TOP, Y_BOT = Y_BPL + 5.0, Y_BNL - 5.0     # IF pins on top, LO pins below
ends = {}
for side, s, coll, base in QUAD:
    yc = YC[side]
    y = yc - s * DR
    hbt(xq, y, s, fill_left=False)
    # emitter: 4 cuts a level straight up from its Metal2 (0.5 mA), Metal5 over to the tail
    col_stack(xq - 0.5, xq + 0.5, y - 0.5, y + 0.5, "M2")
    sbox(TAIL, xq - 0.5, y, s, -0.5, xq + 0.5, DR)
    for net, d in ((base, -1.0), (coll, 1.0)):
        sbox("M1", x_line[net] - 0.25, y, s, d * 1.01, xq - 0.9, d * 1.25)
        stack(half, x_line[net], y + s * d * 1.13, "M1", "M4")
        ends.setdefault(net, []).append(y + s * d * 1.13)
for net, x in x_line.items():
    far = Y_TOP if net.startswith("IF") else Y_BOT
    wire(half, "M4", x, min(ends[net] + [far]), x, max(ends[net] + [far]), LINE_W)

# ==== bleed pairs: P block below the P bus, N block above the N bus =========================
pw = BLEED_W / BLEED_NG                     # finger width
L_RAIL = -1.5                               # VDD rail (from the bus, away from it)
L_ACT = L_RAIL - 0.9 - pw                   # PMOS active, near edge
L_GATE = L_ACT - 0.37                       # gate Metal1 bar
L_VGB = L_GATE - BLEED_RG_L - 0.56          # gate resistor's far terminal, VGB rail
x_vdd, x_vgb = EDGE + 0.6, EDGE + 1.8
Y_VDD = Y_BOT + 1.5
# cross-coupling MIMs between the tail buses, each beside the bus its top plate joins; the
# gate runs to it on Metal4 outside the PMOS, crossing only its own bus
x_gate = {"P": px + p_act + 1.0, "N": px - 0.6}     # clear of the drains' stacks
mim_x = {"P": x_gate["P"] - BLEED_MIM / 2 - 0.5, "N": x_gate["N"] - 0.5}
MIM_GAP = TAIL_W / 2 + 1.2                  # bus centre to the MIM: its plate's 0.6 and 0.6 apart
for side, s in (("P", 1), ("N", -1)):
    yc, other = YC[side], YC["N" if side == "P" else "P"]
    place(half, pmos, px, yc + s * L_ACT, flip=s < 0)
    # sources (even strips) to the VDD rail; drains (odd) each straight up to the tail, 4 cuts
    # a level (two fingers: 0.73 mA at I_SIDE), the bus widened over the pair. A Metal2 bar
    # with two stacks added 0.6 fF a tail.
    for k in range(BLEED_NG + 1):
        sx = px + 0.07 + 0.51 * k
        if k % 2 == 0:
            sbox("M1", sx, yc, s, L_ACT + pw - 0.1, sx + 0.16, L_RAIL)
        else:
            sbox("M1", sx - 0.05, yc, s, L_ACT + 0.1, sx + 0.21, L_ACT + pw - 0.1)
            col_stack(sx - 0.05, sx + 0.21, yc + s * (L_ACT + 0.1), yc + s * (L_ACT + pw - 0.1), "M1")
    sbox(TAIL, px, yc, s, L_ACT, px + p_act, 0.0)
    # gates: poly bar with contacts, Metal1 bar out to the gate resistor
    sbox("GatPoly", px + 0.1, yc, s, L_ACT - 0.56, px + p_act - 0.1, L_ACT - 0.1)
    for g in range(BLEED_NG):
        gx = px + 0.325 + 0.51 * g
        sbox("Cont", gx, yc, s, L_ACT - 0.45, gx + 0.16, L_ACT - 0.29)
    sbox("M1", min(px, x_gate[side]) - 0.25, yc, s, L_ACT - 0.5, rx + BLEED_RG_W, L_ACT - 0.24)
    # cross-coupling MIM: bottom plate = gate, top plate to the other tail, beside that bus
    xg, mx = x_gate[side], mim_x[side]
    my = other - s * MIM_GAP                # MIM edge nearest the other bus
    place(half, cmim_b, mx, my - BLEED_MIM if s > 0 else my)
    stack(half, xg, yc + s * (L_ACT - 0.37), "M1", "M4")
    wire(half, "M4", xg, yc + s * (L_ACT - 0.37), xg, my - s * (BLEED_MIM + 1.0), 0.5)
    stack(half, xg, my - s * (BLEED_MIM + 1.0), "M4", "M5")
    sbox("M5", xg - 0.3, other, -s, MIM_GAP + BLEED_MIM + 1.0, xg + 0.3, MIM_GAP + BLEED_MIM)
    mc = mx + BLEED_MIM / 2
    box(half, "TM1", mc - TM_W / 2, my - s * BLEED_MIM / 2, mc + TM_W / 2, other)
    stack(half, mc, other, TAIL, "TM1", 1.2, 1.2)
    # gate resistor from VGB, over the n-well (its body is VDD)
    place(half, rg, rx, yc + s * (L_GATE - BLEED_RG_L - 0.28), flip=s < 0)
    sbox("M1", x_vgb - 0.25, yc, s, L_VGB - 0.3, rx + BLEED_RG_W, L_VGB + 0.15)
    stack(half, x_vgb, yc + s * (L_VGB - 0.075), "M1", "M4", 0.5, 0.45)
    # VDD rail, its n-well tap, the n-well
    sbox("M1", x_vdd - 0.5, yc, s, L_RAIL - 0.3, px + p_act, L_RAIL + 0.3)
    place(half, ntap, px - 2.0, yc + s * L_RAIL - 0.5)
    stack(half, x_vdd, yc + s * L_RAIL, "M1", "M2", 1.0, 0.6)
    sbox("NWell", EDGE - 0.6, yc, s, L_VGB - 1.0, rx + BLEED_RG_W + 0.8, -0.6)
wire(half, "M4", x_vgb, YC["P"] + L_VGB - 0.075, x_vgb, YC["N"] - L_VGB + 0.075, 0.5)
wire(half, "M2", x_vdd, YC["N"] - L_RAIL, x_vdd, Y_VDD, 1.0)
wire(half, "M2", x_vdd, Y_VDD, 0.0, Y_VDD, 1.0)

# ==== top: both halves, pins ================================================================
place(top, half, 0, 0)
place(top, half, 0, 0, mirror=True)


def pin(name, layer, x, y, w=1.0, h=1.0):
    lay, _ = LAYERS[layer]
    top.shapes(ly.layer(lay, 2)).insert(pya.DBox(x - w / 2, y - h / 2, x + w / 2, y + h / 2))
    for dt in (2, 25):
        top.shapes(ly.layer(lay, dt)).insert(pya.DText(name, x, y))
    top.shapes(L[layer]).insert(pya.DBox(x - w / 2, y - h / 2, x + w / 2, y + h / 2))


# stubs from each half's nets to its edge, one set a side
for m, ch in ((1, "I"), (-1, "Q")):
    for net, y in (("T%sP" % ch, YC["P"]), ("T%sN" % ch, YC["N"])):
        box(top, TAIL, m * EDGE, y - COIL_W / 2, m * (EDGE - 1.0), y + COIL_W / 2)
        pin(net, TAIL, m * (EDGE - 1.0), y, 0.8, COIL_W)
    y_vgb = YC["P"] + L_VGB - 0.075
    wire(top, "M1", m * (x_vgb - 0.25), y_vgb, m * (EDGE - 1.0), y_vgb, 0.45)
    pin("VGB%s" % ch, "M1", m * (EDGE - 1.0), y_vgb, 0.8, 0.45)
    for net, pin_name in (("IFP", "IF%sP"), ("IFN", "IF%sN"), ("LOP", "L%sP"), ("LON", "L%sN")):
        y_end = Y_TOP if net.startswith("IF") else Y_BOT
        pin(pin_name % ch, "M4", m * x_line[net], y_end, LINE_W, 0.8)
# emitter nets named as in gm.sp (xgm_i/EP1): the units are alike, and only names tell
# LVS and the probes which is which
for m, ch in ((1, "i"), (-1, "q")):
    for net, x, y in emitters:
        top.shapes(ly.layer(LAYERS["M2"][0], 25)).insert(pya.DText("xgm_%s/%s" % (ch, net), m * x, y))
pin("BP", "TM1", 0.0, Y_BPL, TM_W, TM_W)
pin("BN", "TM1", 0.0, Y_BNL, TM_W, TM_W)
# VSS: a ptap on the axis at each rail's height, one strap joining them
for yr in Y_RAILS:
    place(top, ptap, -0.5, yr - 0.5)
    stack(top, 0.0, yr, "M1", "M2", 1.0, 0.6)
wire(top, "M2", 0.0, Y_RAILS[0] - 0.3, 0.0, Y_RAILS[-1] + 0.3, 1.0)
pin("VSS", "M1", 0.0, Y_RAILS[0], 1.0, 0.6)
pin("ECI", "M2", x_ec, 0.0, 1.0, 0.6)
pin("ECQ", "M2", -x_ec, 0.0, 1.0, 0.6)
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
