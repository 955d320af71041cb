import math

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
PIN_TYPE = 5  # texttype of a port label

GRID = 0.005
METALS = ["li", "met1", "met2", "met3", "met4"]
# cut between METALS[i-1] (or poly/diff/tap) and METALS[i]: size, space, lower and upper enclosure
CUTS = {
    "li": ("licon", 0.17, 0.17, None, 0.08),
    "met1": ("mcon", 0.17, 0.19, 0.0, 0.075),
    "met2": ("via", 0.15, 0.17, 0.085, 0.085),
    "met3": ("via2", 0.20, 0.20, 0.085, 0.065),
    "met4": ("via3", 0.20, 0.20, 0.09, 0.065),
}
BASE_ENC = {"diff": 0.06, "poly": 0.08, "tap": 0.12}  # licon enclosure by the layer under it
MIN_AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}
MIN_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "poly": 0.15}

SD = 0.6  # source/drain width between gates
ENDCAP = 0.13  # poly past the diffusion
HEAD_GAP = 0.35  # diffusion edge to the gate contact bar
BAR = 0.33  # gate contact bar height (licon + 0.08 a side)
IMPLANT = 0.125  # nsdm/psdm around diff and tap
LVT = 0.18  # lvtn around the gate
TAP = 0.41  # tap ring width
WELL = 0.18  # nwell around pdiff and n-tap


def snap(v):
    """Value on the 5 nm grid."""
    return round(round(v / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    """Rectangle on a named layer, corners snapped to the grid; returns its (x0, y0, x1, y1)."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    ly, dt = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ly, datatype=dt))
    return (x0, y0, x1, y1)


def wire(cell, layer, x0, y0, x1, y1, w):
    """Straight wire of width w from (x0, y0) to (x1, y1), horizontal or vertical, square ends w/2 past the points."""
    h = w / 2
    if abs(y1 - y0) < 1e-9:
        return rect(cell, layer, min(x0, x1) - h, y0 - h, max(x0, x1) + h, y0 + h)
    if abs(x1 - x0) < 1e-9:
        return rect(cell, layer, x0 - h, min(y0, y1) - h, x0 + h, max(y0, y1) + h)
    raise ValueError("wire: only horizontal or vertical")


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """As many square cuts as fit in the box, about its centre snapped to the grid (so each cut keeps its
    size); returns their count."""
    cx, cy = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
    hx, hy = min(cx - x0, x1 - cx), min(cy - y0, y1 - cy)
    pitch = size + space
    nx = max(1, int((2 * hx - size) / pitch + 1e-6) + 1)
    ny = max(1, int((2 * hy - size) / pitch + 1e-6) + 1)
    for i in range(nx):
        for j in range(ny):
            x = cx + (i - (nx - 1) / 2) * pitch
            y = cy + (j - (ny - 1) / 2) * pitch
            rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    return nx * ny


def _grow(box, d):
    return (box[0] - d, box[1] - d, box[2] + d, box[3] + d)


def _min_area(box, layer):
    """Grow a pad symmetrically to the layer's minimum width and area."""
    x0, y0, x1, y1 = box
    wmin = MIN_WIDTH.get(layer, 0)
    if x1 - x0 < wmin:
        d = (wmin - (x1 - x0)) / 2
        x0, x1 = x0 - d, x1 + d
    if y1 - y0 < wmin:
        d = (wmin - (y1 - y0)) / 2
        y0, y1 = y0 - d, y1 + d
    a = MIN_AREA.get(layer, 0)
    if (x1 - x0) * (y1 - y0) < a:
        s = math.sqrt(a) + 0.02
        if x1 - x0 < s:
            d = (s - (x1 - x0)) / 2
            x0, x1 = x0 - d, x1 + d
        if (x1 - x0) * (y1 - y0) < a:
            d = (a / (x1 - x0) - (y1 - y0)) / 2 + GRID
            y0, y1 = y0 - d, y1 + d
    return (snap(x0), snap(y0), snap(x1), snap(y1))


def via_stack(cell, x, y, from_layer, to_layer, nx=1, ny=1):
    """Cuts and landing pads from from_layer (diff, tap, poly, li, met1..met3) up to to_layer (li..met4),
    centred at (x, y), nx by ny cuts at every level. Poly gets its npc. Returns {layer: pad box}, the pads drawn."""
    x, y = snap(x), snap(y)
    start = METALS.index(from_layer) + 1 if from_layer in METALS else 0
    stop = METALS.index(to_layer)
    pads = {}
    for i in range(start, stop + 1):
        metal = METALS[i]
        name, size, space, lo, hi = CUTS[metal]
        pitch = size + space
        ax = size + (nx - 1) * pitch
        ay = size + (ny - 1) * pitch
        arr = (x - ax / 2, y - ay / 2, x + ax / 2, y + ay / 2)
        for a in range(nx):
            for b in range(ny):
                cx = arr[0] + size / 2 + a * pitch
                cy = arr[1] + size / 2 + b * pitch
                rect(cell, name, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        lower = METALS[i - 1] if i > 0 else from_layer
        lo_enc = BASE_ENC[from_layer] if i == 0 else lo
        if i == 0 and from_layer == "poly":
            rect(cell, "npc", *_grow(arr, 0.1))
        if lower not in pads:
            box = _grow(arr, lo_enc)
            if lower in MIN_AREA or lower == "poly":
                box = _min_area(box, lower)
            pads[lower] = rect(cell, lower, *box)
        up = _min_area(_grow(arr, hi), metal)
        # the next cut's lower enclosure may need a larger pad on this metal
        if i < stop:
            nname, nsize, nspace, nlo, _ = CUTS[METALS[i + 1]]
            nax = nsize + (nx - 1) * (nsize + nspace)
            nay = nsize + (ny - 1) * (nsize + nspace)
            nbox = _min_area((x - nax / 2 - nlo, y - nay / 2 - nlo, x + nax / 2 + nlo, y + nay / 2 + nlo), metal)
            up = (min(up[0], nbox[0]), min(up[1], nbox[1]), max(up[2], nbox[2]), max(up[3], nbox[3]))
        pads[metal] = rect(cell, metal, *up)
    return pads


def label(cell, net, layer, x, y):
    """Port label (texttype 5) of net on a metal layer at (x, y); it must sit on that metal, in the top cell."""
    ly = LAYERS[layer][0]
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=ly, texttype=PIN_TYPE))


def mos(cell, x, y, kind="n", w=1.0, l=0.15, nf=1, lvt=True, gates=None, gate_side="s", implant=True):
    """A row of nf gate fingers on one diffusion, lower-left of the diffusion at (x, y); kind "n" or "p" (the
    caller draws the n-well for "p"). Fingers are vertical poly of length l across a diffusion of height w, with
    0.6 um source/drain regions between them, each contacted up to a met1 strip. Regions alternate: region 0, 2, ...
    and 1, 3, ... (which is source and which drain is the caller's wiring).
    gates: one net name per finger (default all "G"); each run of equal names gets its own poly bar below
    (gate_side "s") or above ("n") the diffusion, contacted up to a met1 bar.
    Returns a dict: sd = x centres of the nf+1 met1 strips, sd_y = (y0, y1) of those strips,
    fingers = x centres of the gates, bars = [(net, met1 box, [finger indices])], diff = diffusion box,
    box = outer box of everything drawn (implants and lvtn included), width = diffusion width."""
    gates = gates or ["G"] * nf
    assert len(gates) == nf
    wd = nf * l + (nf + 1) * SD
    diff = rect(cell, "diff", x, y, x + wd, y + w)
    sd_x = [snap(x + SD / 2 + i * (SD + l)) for i in range(nf + 1)]
    fx = [snap(x + SD + i * (SD + l) + l / 2) for i in range(nf)]
    # source/drain contacts: licon column, li strip, mcon column, met1 strip
    n = max(1, int((w - 2 * 0.06 - 0.17) / 0.34 + 1e-6) + 1)
    span = 0.17 + (n - 1) * 0.34
    cy0 = y + (w - span) / 2
    li_y = (snap(cy0 - 0.08), snap(cy0 + span + 0.08))
    if li_y[1] - li_y[0] < 0.33:
        c = y + w / 2
        li_y = (snap(c - 0.165), snap(c + 0.165))
    for sx in sd_x:
        for j in range(n):
            yy = cy0 + j * 0.34
            rect(cell, "licon", sx - 0.085, yy, sx + 0.085, yy + 0.17)
        rect(cell, "li", sx - 0.165, li_y[0], sx + 0.165, li_y[1])
        cuts(cell, "mcon", sx - 0.085, li_y[0] + 0.03, sx + 0.085, li_y[1] - 0.03, 0.17, 0.19)
        rect(cell, "met1", sx - 0.16, li_y[0], sx + 0.16, li_y[1])
    # gate fingers and their bars
    south = gate_side == "s"
    if south:
        by0, by1 = y - HEAD_GAP - BAR, y - HEAD_GAP
        top, bot = y + w + ENDCAP, by0
    else:
        by0, by1 = y + w + HEAD_GAP, y + w + HEAD_GAP + BAR
        top, bot = by1, y - ENDCAP
    for i in range(nf):
        rect(cell, "poly", fx[i] - l / 2, bot if south else y - ENDCAP, fx[i] + l / 2, top if south else by0)
    bars, i = [], 0
    while i < nf:
        j = i
        while j + 1 < nf and gates[j + 1] == gates[i]:
            j += 1
        px0, px1 = fx[i] - l / 2, fx[j] + l / 2
        if px1 - px0 < 0.33:
            c = (px0 + px1) / 2
            px0, px1 = c - 0.165, c + 0.165
        rect(cell, "poly", px0, by0, px1, by1)
        k = cuts(cell, "licon", px0 + 0.08, by0 + 0.08, px1 - 0.08, by1 - 0.08, 0.17, 0.17)
        assert k >= 1
        rect(cell, "npc", px0 + 0.08 - 0.1, by0 - 0.02, px1 - 0.08 + 0.1, by1 + 0.02)
        rect(cell, "li", px0, by0, px1, by1)
        cuts(cell, "mcon", px0 + 0.06, by0, px1 - 0.06, by1, 0.17, 0.19)
        m1 = rect(cell, "met1", px0, by0, px1, by1)
        bars.append((gates[i], m1, list(range(i, j + 1))))
        i = j + 1
    box = (diff[0], min(by0, diff[1]), diff[2], max(by1, diff[3]))
    if implant:
        rect(cell, "nsdm" if kind == "n" else "psdm", *_grow(diff, IMPLANT))
    if lvt:
        rect(cell, "lvtn", *_grow(diff, LVT))
    out = _grow(diff, LVT if lvt else IMPLANT)
    box = (min(box[0], out[0]), min(box[1], out[1]), max(box[2], out[2]), max(box[3], out[3]))
    return {"sd": sd_x, "sd_y": li_y, "fingers": fx, "bars": bars, "diff": diff, "box": box, "width": wd}


def tap_ring(cell, bbox, kind="p", width=TAP, metal=True, well=True, flush=""):
    """Tap ring whose OUTER tap edge is bbox (x0, y0, x1, y1), width 0.41: kind "p" (p-tap, psdm, the substrate)
    or "n" (n-tap, nsdm, and with well=True an n-well over the whole ring and its inside, 0.18 past the tap).
    Contacted to li and, with metal=True, to a met1 ring of the same width. flush: sides ("l", "r") whose li and
    met1 run out to the outer edge, to merge with a neighbour's abutting ring. Returns the inner edge of the tap."""
    x0, y0, x1, y1 = bbox
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]
    for s in sides[:2]:
        rect(cell, "tap", *s)
        rect(cell, "li", s[0] + 0.04, s[1] + 0.04, s[2] - 0.04, s[3] - 0.04)
        cuts(cell, "licon", s[0] + 0.12, s[1] + 0.12, s[2] - 0.12, s[3] - 0.12, 0.17, 0.17)
        if metal:
            rect(cell, "met1", s[0] + 0.045, s[1] + 0.045, s[2] - 0.045, s[3] - 0.045)
            cuts(cell, "mcon", s[0] + 0.12, s[1] + 0.1, s[2] - 0.12, s[3] - 0.1, 0.17, 0.19)
    for side, s in zip("lr", sides[2:]):
        rect(cell, "tap", *s)
        for layer, d in (("li", 0.04), ("met1", 0.045))[:2 if metal else 1]:
            if side in flush:  # full height, out to the outer edge
                rect(cell, layer, s[0] + d * (side == "r"), y0 + d, s[2] - d * (side == "l"), y1 - d)
            else:
                rect(cell, layer, s[0] + d, s[1] - d, s[2] - d, s[3] + d)
        cuts(cell, "licon", s[0] + 0.12, s[1] + 0.2, s[2] - 0.12, s[3] - 0.2, 0.17, 0.17)
        if metal:
            cuts(cell, "mcon", s[0] + 0.1, s[1] + 0.22, s[2] - 0.1, s[3] - 0.22, 0.17, 0.19)
    imp = "psdm" if kind == "p" else "nsdm"
    inner = (x0 + width, y0 + width, x1 - width, y1 - width)
    # implant as four strips 0.125 either side of the tap
    rect(cell, imp, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y0 + width + IMPLANT)
    rect(cell, imp, x0 - IMPLANT, y1 - width - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    rect(cell, imp, x0 - IMPLANT, y0 - IMPLANT, x0 + width + IMPLANT, y1 + IMPLANT)
    rect(cell, imp, x1 - width - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    if kind == "n" and well:
        rect(cell, "nwell", *_grow(bbox, WELL))
    return tuple(snap(v) for v in inner)


def tap_strip(cell, x0, y0, x1, y1, kind="p", metal=True, inset=0.12):
    """A straight tap (x0, y0)-(x1, y1), at least 0.41 across, with its implant, li, licons and (metal=True) met1
    over its length; kind "p" ties the substrate, "n" an n-well drawn by the caller. inset: cuts from the tap's
    edges (larger, to keep clear of a ring that the strip runs into). Returns the met1 box, or the li box."""
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "psdm" if kind == "p" else "nsdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    li = rect(cell, "li", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
    cuts(cell, "licon", x0 + inset, y0 + 0.12, x1 - inset, y1 - 0.12, 0.17, 0.17)
    if not metal:
        return li
    cuts(cell, "mcon", x0 + inset, y0 + 0.12, x1 - inset, y1 - 0.12, 0.17, 0.19)
    return rect(cell, "met1", x0 + 0.045, y0 + 0.045, x1 - 0.045, y1 - 0.045)


def tg(cell, x, y_n, y_p, a, b, en, enb, wn, wp, lp, y_a, y_b, wf_n=4.0, wf_p=8.0):
    """One cayds_tg (A, B, EN, ENB): NMOS diffusion's lower-left at (x, y_n), PMOS above at (x, y_p) (the caller
    draws the n-well), gate bars outside; wn/wf_n fingers of wf_n and wf_p, the PMOS of length lp. Source and
    drain strips alternate A, B and join in met1 across the gap; metal2 joins A at y_a and B at y_b over the
    PMOS, each with a metal3 landing. Returns the landings {net: (x, y)}, the gate bars
    [(net, x centre, met1 box, side)] and the two mos() results."""
    nf = round(wn / wf_n)
    assert abs(nf * wf_p - wp) < 1e-9, "wn/wp must split into equal fingers"
    n = mos(cell, x, y_n, "n", w=wf_n, l=0.15, nf=nf, gate_side="s")
    p = mos(cell, x, y_p, "p", w=wf_p, l=lp, nf=nf, gate_side="n")
    nets = [a if k % 2 == 0 else b for k in range(nf + 1)]
    for k in range(nf + 1):
        xn, xp, net = n["sd"][k], p["sd"][k], nets[k]
        if k == 0:
            rect(cell, "met1", xn - 0.16, n["sd_y"][1] - 0.01, xn + 0.16, p["sd_y"][0] + 0.01)
        else:
            # staircase of jogs: higher fingers lower, so no jog crosses a strip
            yk = y_p - 0.45 - 0.5 * (k - 1)
            rect(cell, "met1", xn - 0.16, n["sd_y"][1] - 0.01, xn + 0.16, yk + 0.15)
            rect(cell, "met1", xn - 0.16, yk - 0.15, xp + 0.16, yk + 0.15)
            rect(cell, "met1", xp - 0.16, yk - 0.15, xp + 0.16, p["sd_y"][0] + 0.01)
        via_stack(cell, xp, y_a if net == a else y_b, "met1", "met2")
    xs = p["sd"]
    for y, ks in ((y_a, range(0, nf + 1, 2)), (y_b, range(1, nf + 1, 2))):
        ks = list(ks)
        rect(cell, "met2", xs[ks[0]] - 0.2, y - 0.2, xs[ks[-1]] + 0.2, y + 0.2)
    via_stack(cell, xs[0], y_a, "met2", "met3")
    via_stack(cell, xs[1], y_b, "met2", "met3")
    bars = []
    for dev, side, g in ((n, "s", en), (p, "n", enb)):
        for _, box, _ in dev["bars"]:
            bars.append((g, (box[0] + box[2]) / 2, box, side))
    return {a: (xs[0], y_a), b: (xs[1], y_b)}, bars, (n, p)


def mim(cell, x, y, w, l, top_metal=True):
    """MIM unit (sky130_fd_pr__cap_mim_m3_1) with capm lower-left at (x, y), w by l: met3 bottom plate 0.5 around
    the capm, via3 on a 0.4 pitch 0.5 inside the capm, met4 top plate 0.3 inside it.
    Returns {"capm", "bot" (met3 box), "top" (met4 box)}."""
    capm = rect(cell, "capm", x, y, x + w, y + l)
    bot = rect(cell, "met3", x - 0.5, y - 0.5, x + w + 0.5, y + l + 0.5)
    cuts(cell, "via3", x + 0.5, y + 0.5, x + w - 0.5, y + l - 0.5, 0.2, 0.2)
    top = rect(cell, "met4", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3) if top_metal else None
    return {"capm": capm, "bot": bot, "top": top}
