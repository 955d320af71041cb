"""cayds_sc1 in gdstk: switch row, metal2 bus, MIM array; wires placed by coordinates."""
import gdstk

from layout.devices import IMPLANT, LVT, cuts, label, rect, snap, tap_ring, tap_strip, tg, via_stack

CELL = "cayds_sc1"

# -- MIM array
CAP = 5.0  # unit: cap_mim_m3_1 5 x 5 um
PITCH = 7.0  # capm 2 um apart: 1.5 um to a foreign plate (capm.11 1.34)
RIM = 0.5  # metal3 plate past the capm
NCOL, NROW = 26, 7  # 24 x 5 core in a ring of dummies
X0, Y0 = 3.0, 52.5  # lower-left capm of the ring
# core columns, left to right: Cint1 P/N common-centroid about the middle, Cs1 P (s)
# left of it and N (t) right; the right half mirrors the left with P and N swapped,
# feeders and all, so that the top plates see one picture (review D8)
CORE = ["CrP", "CcP", "P", "N", "N", "P", "P", "N", "N", "P", "s", "s",
        "t", "t", "N", "P", "P", "N", "N", "P", "P", "N", "CcN", "CrN"]
XM = X0 + PITCH * (NCOL - 1) / 2 + CAP / 2  # the mirror axis, 93 um
KIND = {  # top net, bottom net, units from the bottom core row (the rest are dummies)
    "P": ("SUMP", "OUTP", 5), "N": ("SUMN", "OUTN", 5),  # Cint1
    "s": ("TOPP", "BPP", 5), "t": ("TOPN", "BPN", 5),  # Cs1
    "CcP": ("CMC", "OUTP", 2), "CcN": ("CMC", "OUTN", 2),  # CMFB sense
    "CrP": ("CRTP", "CRBP", 1), "CrN": ("CRTN", "CRBN", 1),  # CMFB refresh
}
FEED = 1.3  # metal4 top strip and feeders: 3 vias wide
# narrow top strip: Magic counts metal4 over metal3 under the capm as wiring,
# on top of the MIM model's own (3.5 fF a unit with a full plate)
TOP_OFF, BOT_OFF = 1.35, 1.55  # strip and feeders from the column centre: top left, bottom right
# Cs1 strips widened over their own plates: Cs1's wiring 1/4 of Cint1's (18.5 of 74 fF),
# so a1 = 1/4 whatever the MIM corner; inner columns less, their plates fringe each other
TRIM = {11: 0.55, 12: 0.35, 13: 0.35, 14: 0.55}  # by column

# -- switch row
NY, PY = 7.1, 13.2  # NMOS and PMOS diffusion bottoms
WN_F, WP_F = 4.0, 8.0  # widest fingers: wn = 8, 12 as 2, 3 fingers; smaller gates one finger
EN_Y = {"P1DS": 1.2, "P1": 2.0, "P2": 2.8, "RSTI": 3.6, "RSTIB": 4.4, "P1DX": 5.2}  # NMOS gates
ENB_Y = {"P1DSB": 23.8, "P1B": 24.6, "P2B": 25.4, "RSTIB": 26.2, "RSTI": 27.0, "P1DXB": 27.8}  # PMOS gates
RAIL_W = 0.4
PTAP_Y = (5.5, 5.91)  # substrate tap under the NMOS
NTAP_Y = (22.4, 22.81)  # well tap over the PMOS bars
NWELL_Y = (12.2, 23.0)
YA, YB = PY + 2.0, PY + 3.2  # A and B joins across the PMOS fingers
# (name, A, B, EN, ENB, wn, wp, lp) by gap between array columns, from gap 1; a pair (the
# straight and crossed input switches) shares its gap, at the offsets in PAIR_OFF. The N
# side is the P side's mirror about XM (gap 12 left empty); XRCM alone in gap 0
SWITCHES = [
    ("XFBP", "CRTP", "VBC", "P2", "P2B", 0.5, 1, 0.35),
    ("XFCP", "CRTP", "CMC", "P1", "P1B", 0.5, 1, 0.35),
    ("XFVP", "CRBP", "VCM", "P2", "P2B", 0.5, 1, 0.35),
    ("XFOP", "CRBP", "OUTP", "P1", "P1B", 0.5, 1, 0.35),
    ("XROP", "OUTP", "VCM", "RSTI", "RSTIB", 4, 8, 0.35),
    ("XRIP2", "RMP", "OUTP", "RSTI", "RSTIB", 4, 8, 0.35),
    ("XRMP", "RMP", "VCM", "RSTIB", "RSTI", 4, 8, 0.35),
    ("XRIP", "SUMP", "RMP", "RSTI", "RSTIB", 4, 8, 1.0),
    ("XSTCP", "TOPP", "VCM", "P1", "P1B", 4, 8, 1.0),
    ("XSTSP", "TOPP", "SUMP", "P2", "P2B", 12, 12, 0.5),
    [("XSINP", "VINP", "BPP", "P1DS", "P1DSB", 8, 16, 0.35),
     ("XSXP", "VINN", "BPP", "P1DX", "P1DXB", 8, 16, 0.35)],
]
XRCM = ("XRCM", "CMC", "VBC", "RSTI", "RSTIB", 0.5, 1, 0.35)
# P net to N net: the mirror's names (XSINP mirrors to XSINN, XSXP to XSXN)
MIRROR = {"CRTP": "CRTN", "CRBP": "CRBN", "OUTP": "OUTN", "RMP": "RMN", "SUMP": "SUMN",
          "TOPP": "TOPN", "BPP": "BPN", "VINP": "VINN"}
MIRROR.update({n: p for p, n in list(MIRROR.items())})
# switch middles from the gap's: PMOS 0.74 um (lvtn) from the wide P2 switches' next door,
# BPP's riser clear of its Cs1 feeder's via; the pair's PMOS share one lvtn and psdm
PAIR_OFF = {"XSINP": (-1.1, 1.9)}

# -- bus: metal2 tracks, top (array side) to bottom; two nets share a track apart, P left
# of XM and N right. TOPP/TOPN on the top track: no riser but their own reaches it, and
# every track below spans the mirror's whole picture (BP and VIN carried on to BUS_X1);
# SUMP beside OUTP and SUMN beside OUTN, VCM between OUTN and the bottom plates
TRACKS = [("TOPP", "TOPN"), ("CMC",), ("VBC",), ("CRTP", "CRTN"), ("CRBP", "CRBN"), ("OUTP",),
          ("SUMP",), ("SUMN",), ("OUTN",), ("VCM",), ("BPP",), ("BPN",), ("VINP",), ("VINN",),
          ("RMP", "RMN")]
BUS_X1, BUS_LONG = 146.0, ("BPP", "BPN", "VINP", "VINN")
TRACK_TOP, TRACK_PITCH, TRACK_W = 50.1, 1.1, 0.5
LEFT_PORTS = ["VINP", "VINN", "BPP", "BPN", "VCM"]

# -- cell edge and the OTA's straps (abutment contract)
W, H = 185.0, 101.5
STRAP_W = 0.8
STRAPS = {"VSS": 4, "VDD": 8, "SUMP": 12, "SUMN": 16, "OUTP": 20, "OUTN": 24, "CMC": 28, "VBC": 32}
# metal3 verticals from the bus down to the straps
STAIR_X = {"VBC": 176.6, "OUTN": 177.6, "SUMN": 178.6, "SUMP": 179.6, "OUTP": 180.6, "CMC": 181.6}
VDD_X = 183.0  # metal1 from the well tap down to the VDD strap
STUB_Y = {"P2D": 29.0, "P2DB": 30.2}  # ports with no device here

def _xc(j):
    return X0 + PITCH * j + CAP / 2


def _yb(i):
    return Y0 + PITCH * i


def _track_y():
    ys = {}
    for k, nets in enumerate(TRACKS):
        for n in nets:
            ys[n] = snap(TRACK_TOP - k * TRACK_PITCH)
    return ys


def _site(i, j):
    """(top net, bottom net) of a core unit, or None for a dummy."""
    if 1 <= i <= NROW - 2 and 1 <= j <= NCOL - 2:
        top, bot, n = KIND[CORE[j - 1]]
        if i <= n:
            return top, bot
    return None


def _side(j):
    """+1 for a column left of XM, -1 right of it: the right half is drawn mirrored."""
    return 1 if _xc(j) < XM else -1


def _array(cell):
    """MIM units, plates joined per column, dummies tied top to bottom on VSS; returns the
    feeders' lower ends wanted: [(net, x)]."""
    def plate_net(i, j):
        s = _site(i, j)
        return s[1] if s else "VSS"

    yt = _track_y()
    ends = []
    for i in range(NROW):
        for j in range(NCOL):
            x, y, xc = X0 + PITCH * j, _yb(i), _xc(j)
            net = plate_net(i, j)
            rect(cell, "capm", x, y, x + CAP, y + CAP)
            rect(cell, "met3", x - RIM, y - RIM, x + CAP + RIM, y + CAP + RIM)
            s = _side(j)
            if i + 1 < NROW and plate_net(i + 1, j) == net:
                if net == "VSS":
                    rect(cell, "met3", x - RIM, y + CAP, x + CAP + RIM, y + PITCH)
                else:  # clear of the top strip, over 3 um wide so that it counts as
                    # the plates' own wide metal (met3.3c)
                    rect(cell, "met3", xc - 0.35 * s, y + CAP, xc + s * (CAP / 2 + RIM), y + PITCH)
            if j + 1 < NCOL and net == "VSS" and plate_net(i, j + 1) == "VSS":
                rect(cell, "met3", x + CAP, y - RIM, x + PITCH, y + CAP + RIM)
            if _site(i, j):
                xt = xc - TOP_OFF * s
                cuts(cell, "via3", xt - FEED / 2 + 0.065, y + 0.5, xt + FEED / 2 - 0.065, y + CAP - 0.5, 0.2, 0.2)
            else:
                # dummy: via3 column up the middle, tied to its own plate below the capm
                cuts(cell, "via3", xc - 0.1, y + 0.5, xc + 0.1, y + CAP - 0.5, 0.2, 0.2)
                rect(cell, "via3", xc - 0.1, y - 0.35, xc + 0.1, y - 0.15)
                rect(cell, "met4", xc - 0.35, y - 0.415, xc + 0.35, y + CAP - 0.435)
    # each core column: one metal4 strip over its units' vias, down to the bus (top plate);
    # bottom plate through rim vias under the lowest unit, down to the bus
    cb = _yb(1)
    for j in range(1, NCOL - 1):
        top, bot = _site(1, j)
        n = KIND[CORE[j - 1]][2]
        xc, s = _xc(j), _side(j)
        xt, xb = xc - TOP_OFF * s, xc + BOT_OFF * s
        low = {net: min(yt[net], yt[MIRROR.get(net, net)]) for net in (top, bot)}  # as the mirror's
        rect(cell, "met4", xt - FEED / 2, low[top] - 0.25, xt + FEED / 2, _yb(n) + CAP - 0.3)
        if j in TRIM:  # over the units only, clear of the bottom feeder
            rect(cell, "met4", xt, cb, xt + s * (FEED / 2 + TRIM[j]), _yb(n) + CAP - 0.3)
        cuts(cell, "via3", xb - FEED / 2 + 0.065, cb - 0.4, xb + FEED / 2 - 0.065, cb - 0.2, 0.2, 0.2)
        rect(cell, "met4", xb - FEED / 2, low[bot] - 0.25, xb + FEED / 2, cb - 0.135)
        ends += [(top, xt), (bot, xb)]
    # dummy ring to the p-tap ring: left side and top
    for i in range(NROW):
        yc = _yb(i) + CAP / 2
        rect(cell, "met3", 0.9, yc - 0.3, X0 - RIM + 0.1, yc + 0.3)
        via_stack(cell, 1.2, yc, "met1", "met3")
        rect(cell, "met1", 0.045, yc - 0.16, 1.36, yc + 0.16)
    ytop = _yb(NROW - 1) + CAP + RIM
    for j in (0, 4, 8, 12, 13, 17, 21, 25):  # about XM
        xc = _xc(j)
        rect(cell, "met3", xc - 0.3, ytop - 0.1, xc + 0.3, ytop + 0.85)
        via_stack(cell, xc, ytop + 0.6, "met1", "met3")
        rect(cell, "met1", xc - 0.16, ytop + 0.6, xc + 0.16, H - 0.045)
    return ends


def _flip(x):
    return snap(2 * XM - x)


def _mirrored(name, a, b, en, enb, wn, wp, lp):
    return (name[:-1] + "N" if name[-1] == "P" else name, MIRROR.get(a, a), MIRROR.get(b, b),
            en, enb, wn, wp, lp)


def _switch(cell, mid, sw, k_pair, pair):
    """One switch into cell with its gate bars down to the rails; returns (feet, (x0, x1)),
    its diffusion's left edge and its right edge with implants. pair holds the first
    device's PMOS diffusion for the second of a pair."""
    _, a, b, en, enb, wn, wp, lp = sw
    d = 0.6 + lp
    x = mid - d / 2 - 0.3
    wf_n = min(wn, WN_F)
    wf_p = min(wp / round(wn / wf_n), WP_F)  # PMOS fingers as many as NMOS ones
    f, bars, (n, p) = tg(cell, x, NY, PY, a, b, en, enb, wn, wp, lp, YA, YB, wf_n, wf_p)
    top = p["sd_y"][1]
    if top < YB:  # short PMOS: its strips up to the A and B joins
        for k, xs in enumerate(p["sd"]):
            rect(cell, "met1", xs - 0.16, top - 0.01, xs + 0.16, YA if k % 2 == 0 else YB)
    if k_pair == 0:
        pair.append(p["diff"])
    elif k_pair == 1:  # one implant and lvtn across the pair's PMOS gap
        left, right = pair[-1], p["diff"]
        rect(cell, "psdm", left[2], left[1] - IMPLANT, right[0], left[3] + IMPLANT)
        rect(cell, "lvtn", left[2], left[1] - LVT, right[0], left[3] + LVT)
    for net, xs, box, side in bars:
        if side == "s":
            y = EN_Y[net]
            rect(cell, "met1", xs - 0.15, y, xs + 0.15, box[1] + 0.01)
        else:
            y = ENB_Y[net]
            rect(cell, "met1", xs - 0.15, box[3] - 0.01, xs + 0.15, y)
        via_stack(cell, xs, y, "met1", "met2")
    feet = [(net, fx, fy) for net, (fx, fy) in f.items()]
    return feet, (x, max(n["box"][2], p["box"][2]))


def _switches(cell, lib):
    """The switch row: P side from gap 1, its mirror about XM for the N side (drawn with
    the N nets at the P place into a scratch cell, then flipped), XRCM in gap 0; returns
    risers' feet [(net, x, y)] and the row's x extent."""
    row = []
    for g, entry in enumerate(SWITCHES, start=1):
        mid = X0 + PITCH * g + CAP + 1.0  # risers in the gap between array columns
        if isinstance(entry, list):
            row += [(mid + off, sw, k) for k, (off, sw) in enumerate(zip(PAIR_OFF[entry[0][0]], entry))]
        else:
            row.append((mid, entry, None))
    feet, pair, pair_n, lefts = [], [], [], []
    scratch = lib.new_cell(CELL + "_mirror")
    for mid, sw, k_pair in row:
        f, (x, _) = _switch(cell, mid, sw, k_pair, pair)
        feet += f
        lefts.append(x)
        f, _ = _switch(scratch, mid, _mirrored(*sw), k_pair, pair_n)
        feet += [(net, _flip(x), y) for net, x, y in f]
    for poly in scratch.polygons:
        cell.add(poly.copy().mirror((XM, 0), (XM, 1)))
    lib.remove(scratch)
    f, (x_lo, _) = _switch(cell, X0 + CAP + 1.0, XRCM, None, [])
    feet += f
    x_hi = _flip(lefts[0] - LVT)  # XFBN's right edge, its lvtn
    return feet, x_lo, x_hi


def build(lib, labels=True):
    """Draw cayds_sc1 into lib; returns (cell, ports) with ports {net: (layer, x, y)}."""
    cell = lib.new_cell(CELL)
    tap_ring(cell, (0, 0, W, H), "p", flush="r")  # li and met1 merge with the OTA's ring
    ports = {}
    ends = _array(cell)
    feet, x_lo, x_hi = _switches(cell, lib)
    yt = _track_y()

    # wells and taps of the switch row
    xw0, xw1 = x_lo - 1.2, x_hi + 1.0
    rect(cell, "nwell", xw0, NWELL_Y[0], xw1, NWELL_Y[1])
    tap_strip(cell, xw0 + 0.5, NTAP_Y[0], xw1 - 0.5, NTAP_Y[1], "n", metal=False)
    ytap = (NTAP_Y[0] + NTAP_Y[1]) / 2
    cuts(cell, "mcon", xw1 - 1.5, ytap - 0.085, xw1 - 0.6, ytap + 0.085, 0.17, 0.19)
    rect(cell, "met1", xw1 - 1.55, ytap - 0.16, VDD_X + 0.16, ytap + 0.16)
    rect(cell, "met1", VDD_X - 0.16, STRAPS["VDD"], VDD_X + 0.16, ytap + 0.16)
    via_stack(cell, VDD_X, STRAPS["VDD"], "met1", "met2")
    tap_strip(cell, 0.0, PTAP_Y[0], x_hi + 0.5, PTAP_Y[1], "p", metal=False, inset=0.6)  # into the ring

    # gate rails, ports at the left edge; RSTI and RSTIB meet on metal3 there
    rail_x1 = x_hi + 0.5
    for rails in (EN_Y, ENB_Y):
        for net, y in rails.items():
            rect(cell, "met2", 0.0, y - RAIL_W / 2, rail_x1, y + RAIL_W / 2)
    for k, net in enumerate(("RSTI", "RSTIB")):
        xv = 1.6 + k
        rect(cell, "met3", xv - 0.2, EN_Y[net], xv + 0.2, ENB_Y[net])
        via_stack(cell, xv, EN_Y[net], "met2", "met3")
        via_stack(cell, xv, ENB_Y[net], "met2", "met3")
    for net, y in EN_Y.items():
        ports[net] = ("met2", 0.3, y)
    for net in ("P1DSB", "P1DXB", "P1B", "P2B"):
        ports[net] = ("met2", 0.3, ENB_Y[net])
    for net, y in STUB_Y.items():
        rect(cell, "met2", 0.0, y - RAIL_W / 2, 2.5, y + RAIL_W / 2)
        ports[net] = ("met2", 0.3, y)

    # risers up to the bus, each as long as its mirror's: up to the higher of the two tracks
    for net, x, y in feet:
        rect(cell, "met3", x - 0.2, y, x + 0.2, max(yt[net], yt[MIRROR.get(net, net)]))
        via_stack(cell, x, yt[net], "met2", "met3")
    # feeders land on the bus
    for net, x in ends:
        via_stack(cell, x, yt[net], "met2", "met4", nx=3)

    # tracks: each spans its connections
    span = {}
    for net, x in ends:
        span.setdefault(net, []).append(x)
    for net, x, _ in feet:
        span.setdefault(net, []).append(x)
    for net, x in STAIR_X.items():
        span[net].append(x)
    for net in LEFT_PORTS:
        span[net].append(0.0)
    for net, xs in span.items():
        y = yt[net]
        x0 = 0.0 if net in LEFT_PORTS else min(xs) - 0.7
        x1 = max(max(xs) + 0.7, BUS_X1 if net in BUS_LONG else 0.0)
        rect(cell, "met2", x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)
    for net in LEFT_PORTS:
        ports[net] = ("met2", 0.3, yt[net])

    # staircase to the straps
    for net, x in STAIR_X.items():
        ys = STRAPS[net]
        rect(cell, "met3", x - 0.2, ys, x + 0.2, yt[net])
        via_stack(cell, x, yt[net], "met2", "met3")
        via_stack(cell, x, ys, "met2", "met3")
        rect(cell, "met2", x - 0.4, ys - STRAP_W / 2, W, ys + STRAP_W / 2)
    rect(cell, "met2", VDD_X - 0.4, STRAPS["VDD"] - STRAP_W / 2, W, STRAPS["VDD"] + STRAP_W / 2)
    rect(cell, "met2", W - 2.5, STRAPS["VSS"] - STRAP_W / 2, W, STRAPS["VSS"] + STRAP_W / 2)
    via_stack(cell, W - 0.205, STRAPS["VSS"], "met1", "met2")
    for net, y in STRAPS.items():
        ports[net] = ("met2", W - 0.4, y)

    ports = {net: (layer, snap(x), snap(y)) for net, (layer, x, y) in ports.items()}
    if labels:
        for net, (layer, x, y) in ports.items():
            label(cell, net, layer, x, y)
    return cell, ports

