import gdstk

from layout.devices import BAR, HEAD_GAP, label, mim, mos, rect, snap, tap_ring, tap_strip, via_stack, wire

CELL = "cayds_ota1"

# device groups as in cells/cayds_ota1.spice: W (total or unit), L, units
PAIR_W, PAIR_L, PAIR_NF = 11.0, 5.0, 4  # M1, M2: 4 fingers each, ABBA over BAAB
LOAD_W, LOAD_L, LOAD_N = 6.0, 5.0, 8  # M3, M4: units a side
MCY_N, MCX_N = 4, 4  # CM-loop diode, its twin: load units
MIR_W, MIR_L = 8.0, 1.25  # MPB, MPM, M6 unit
MPB_N, MPM_N, M6_N = 4, 1, 5
SNK_W, SNK_L = 2.5, 2.0  # MNB, M5, MCT, M7 unit
MNB_N, M5_N, MCT_N, M7_N = 1, 4, 2, 5
MC_W, MC_L = 4.0, 1.0  # MC1..MC4
MQ2_W, MQ2_L = 4.0, 1.25  # half an M6 unit
MQ_W, MQ_L = 1.8, 4.0
MQN_W, MQN_L = 1.25, 2.0
MR_W, MR_L = 2.2, 0.5
CC_W = 21.5  # Cc, square
# cayds_chop: one finger a switch; (wn, wp) of the input chopper (pair's gates) and output (drains to A1)
CHI_WN, CHI_WP, CHO_WN, CHO_WP, CH_LN, CH_LP = 4.0, 8.0, 1.0, 4.0, 0.15, 0.35

# abutment contract: left-edge metal2 straps, 0.8 wide, centre y
STRAPS = {"VSS": 4, "VDD": 8, "INN": 12, "INP": 16, "OUTP": 20, "OUTN": 24, "CMC": 28, "VBC": 32}
STRAP_W, STRAP_LEN = 0.8, 1.2

TRACK_W, TRACK_PITCH = 0.4, 0.7  # metal2 tracks along the rows
# metal3 columns at the pair's axis, left to right, mirrored P for N; None: a free pitch between groups
# (each chopper's sides adjacent; CM-loop nets kept out). The clocks outermost, clear of the inputs:
# between them CH sat nearer INP and CHB nearer INN, and each chop edge kicked the summing nodes
# apart by a charge that int1 turned into offset with the input common mode (review D8)
CENTRE = ["CH", None, "A1P", "D1P", None, "GP", "INP", None, "TAIL", None, "INN", "GN", None, "D1N", "A1N",
          None, "CHB"]
TRUNK_W, TRUNK_PITCH = 0.5, 1.0  # metal3 columns between rows
FEED_W = 0.6  # metal4 from a strap to its column
XB0 = 3.0  # left edge of the device rows
RING = 0.41
PROBES = ["Y", "A1P", "A1N"]  # labelled inner nets


def island(kind, w, l, regions, gates, lvt=True, ties="", well=None, gap=1.0):
    """One diffusion: region nets (None: not routed), gate nets per finger, ties of an end region to its
    gate bar ("l", "r"), and for a PMOS with its own n-well, the well's net (tapped at the left, tied to region 0)."""
    return dict(kind=kind, w=w, l=l, regions=regions, gates=gates, lvt=lvt, ties=ties, well=well, gap=gap)


def interleaved(kind, w, l, n, dp, dn, gp, gn, src, lvt):
    """Two devices of n units each on one diffusion, drains shared in pairs, common centroid."""
    if n % 2:
        drains = [dp, dn] * ((n + 1) // 2)
        regions = []
        for k, d in enumerate(drains):
            regions += [d] if k == len(drains) - 1 else [d, src]
    else:
        drains = [dp if k % 4 in (0, 3) else dn for k in range(n)]
        regions = [src]
        for d in drains:
            regions += [d, src]
    gates = []
    for j in range(len(regions) - 1):
        d = regions[j] if regions[j] != src else regions[j + 1]
        gates.append(gp if d == dp else gn)
    return island(kind, w, l, regions, gates, lvt=lvt)


def rows_spec():
    """The device rows, bottom to top, each a list of islands."""
    assert PAIR_NF == 4 and MNB_N == 1 and M5_N % 2 == 0 and MPM_N == 1 and MPB_N % 2 == 0
    assert LOAD_N % 4 == 0 and MCY_N % 2 == 0 and MCX_N % 2 == 0
    pw = PAIR_W / PAIR_NF
    dummy_n = island("n", pw, PAIR_L, ["VSS", None], ["VSS"], ties="lr")
    sinks = [
        interleaved("n", SNK_W, SNK_L, M7_N, "OUTP", "OUTN", "CMC", "CMC", "VSS", False),
        island("n", SNK_W, SNK_L, ["VBC", "VSS"] + ["TAIL", "VSS"] * (M5_N // 2)
               + [("CT", "VSS")[k % 2] for k in range(MCT_N)], ["VBC"] * (M5_N + 1 + MCT_N), lvt=False),
        island("n", MQN_W, MQN_L, ["VSS", "G"], ["VBC"], lvt=False),
    ]
    pair1 = [dummy_n, island("n", pw, PAIR_L, ["D1P", "TAIL", "D1N", "TAIL", "D1P"], ["GP", "GN", "GN", "GP"]),
             dummy_n]
    pair2 = [dummy_n, island("n", pw, PAIR_L, ["D1N", "TAIL", "D1P", "TAIL", "D1N"], ["GN", "GP", "GP", "GN"]),
             dummy_n, island("n", MC_W, MC_L, ["CT", "X", "CT", "Y", "CT"], ["D1P", "D1N", "IB", "IB"])]
    mirror = [
        interleaved("p", MIR_W, MIR_L, M6_N, "OUTP", "OUTN", "A1P", "A1N", "VDD", True),
        island("p", MIR_W, MIR_L, ["VBC", "VDD"] + ["IB", "VDD"] * (MPB_N // 2), ["IB"] * (MPB_N + 1)),
        island("p", MQ2_W, MQ2_L, ["VDD", None], ["R"], ties="r"),
    ]
    half = LOAD_N // 4  # pairs of each load per row
    loads = []
    for a, b, mid, n_mid in (("D1P", "D1N", "Y", MCY_N), ("D1N", "D1P", "X", MCX_N)):
        left = [a if i % 2 == 0 else b for i in range(half)]
        right = left[::-1] if half % 2 == 0 else [b if d == a else a for d in left[::-1]]
        pairs = left + [mid] * (n_mid // 2) + right
        regions, gates = ["VDD", "VDD"], ["VDD"]
        for d in pairs:
            regions += [d, "VDD"]
            gates += ["X" if d == "X" else "Y"] * 2
        regions.append("VDD")
        gates.append("VDD")
        loads.append([island("p", LOAD_W, LOAD_L, regions, gates, ties="lr")])
    wells = [  # own n-wells (S4), at the sinks' end, next to the caps
        island("p", MQ_W, MQ_L, ["R", None], ["G"], ties="r", well="R", gap=1.5),
        island("p", MR_W, MR_L, ["A1P", "ZP"], ["G"], well="A1P", gap=3.0),
        island("p", MR_W, MR_L, ["A1N", "ZN"], ["G"], well="A1N", gap=3.0),
    ]
    return [("sinks", sinks + wells), ("pair1", pair1), ("pair2", pair2), ("chopn", chop("n")),
            ("chopp", chop("p")), ("mirror", mirror), ("loads1", loads[0]), ("loads2", loads[1])]


def chop(kind):
    """One half (kind "n" or "p") of both choppers in one row: output, input, input, output, mirrored about the
    pair's axis with P and N exchanged. An island holds the two switches of one IN or one OUT-side region: straight
    (gate CHB on the NMOS, CH on the PMOS) on the left of the left islands, crossed (CH, CHB) beside it."""
    st, cr = ("CHB", "CH") if kind == "n" else ("CH", "CHB")
    wi, wo = (CHI_WN, CHO_WN) if kind == "n" else (CHI_WP, CHO_WP)
    ln = CH_LN if kind == "n" else CH_LP
    out_l = island(kind, wo, ln, ["A1P", "D1P", "A1N"], [st, cr], gap=1.5)  # D1P-A1P straight, D1P-A1N crossed
    in_l = island(kind, wi, ln, ["GP", "INP", "GN"], [st, cr], gap=1.5)  # INP-GP straight, INP-GN crossed
    in_r = island(kind, wi, ln, ["GP", "INN", "GN"], [cr, st], gap=1.5)  # INN-GP crossed, INN-GN straight
    out_r = island(kind, wo, ln, ["A1P", "D1N", "A1N"], [cr, st], gap=1.5)
    return [out_l, in_l, in_r, out_r]


TAP_X = 0.5 + RING  # a well island's tap column: gap and width


def _width(isl):
    nf = len(isl["gates"])
    return nf * isl["l"] + (nf + 1) * 0.6 + (TAP_X if isl["well"] else 0)


def _levels(intervals):
    """Greedy track levels for {net: (lo, hi)}; returns {net: level}."""
    ends, out = [], {}
    for net, (lo, hi) in sorted(intervals.items(), key=lambda kv: (kv[1][0], kv[0])):
        for k, end in enumerate(ends):
            if lo >= end + 0.4:
                ends[k] = hi
                out[net] = k
                break
        else:
            ends.append(hi)
            out[net] = len(ends) - 1
    return out


def build(lib, labels=True, probes=None):
    """Draw cayds_ota1 into lib; returns the cell and its ports {net: (layer, x, y)}. A dict passed as probes
    gets the places of the labelled inner nets (PROBES), which are no ports of the schematic."""
    cell = lib.new_cell(CELL)
    scratch = gdstk.Cell("scratch")
    spec = rows_spec()

    # x: each row centred on the widest
    widths = {name: sum(_width(i) for i in isls) + sum(i["gap"] for i in isls[1:]) for name, isls in spec}
    span = max(widths.values())
    xb1 = XB0 + span
    rows = []
    for name, isls in spec:
        x = XB0 + (span - widths[name]) / 2
        placed = []
        for k, isl in enumerate(isls):
            if k:
                x += isl["gap"]
            xd = snap(x + (TAP_X if isl["well"] else 0))
            m = mos(scratch, xd, 0, isl["kind"], isl["w"], isl["l"], len(isl["gates"]), isl["lvt"], isl["gates"])
            placed.append((isl, xd, m))
            x = xd + m["width"]
        above, below = [], []
        for isl, xd, m in placed:
            for i, net in enumerate(isl["regions"]):
                if net is not None:
                    above.append((net, m["sd"][i]))
            nb = len(m["bars"])
            for b, (net, box, fingers) in enumerate(m["bars"]):
                tied = (b == 0 and "l" in isl["ties"] and isl["regions"][0]) or \
                       (b == nb - 1 and "r" in isl["ties"] and isl["regions"][-1])
                if not tied:
                    below.append((net, snap((box[0] + box[2]) / 2)))
        rows.append(dict(name=name, placed=placed, above=above, below=below))

    # metal3 columns: nets in two rows or more, ports, rings
    uses = {}
    for r, row in enumerate(rows):
        for side in ("above", "below"):
            for net, x in row[side]:
                uses.setdefault(net, {}).setdefault((r, side), []).append(x)
    trunk_nets = [n for n in uses if len(uses[n]) > 1 or n in STRAPS] + ["VSS"] * ("VSS" not in uses)
    trunk_nets = sorted(set(trunk_nets) - {"ZP", "ZN"})
    want = {n: sorted(x for xs in uses.get(n, {}).values() for x in xs) for n in trunk_nets}
    want = {n: xs[len(xs) // 2] if xs else XB0 + span / 2 for n, xs in want.items()}
    # the differential columns mirrored about the pair's axis, the rest packed beside them by their wants
    axis = XB0 + span / 2
    x_c0 = axis - (len(CENTRE) - 1) / 2 * TRUNK_PITCH
    col = {n: snap(x_c0 + i * TRUNK_PITCH) for i, n in enumerate(CENTRE) if n}
    x = x_c0
    for n in sorted((n for n in trunk_nets if n not in col and want[n] < axis), key=lambda n: (-want[n], n)):
        x = min(want[n], x - TRUNK_PITCH)
        col[n] = snap(x)
    x = x_c0 + (len(CENTRE) - 1) * TRUNK_PITCH
    for n in sorted((n for n in trunk_nets if n not in col), key=lambda n: (want[n], n)):
        x = max(want[n], x + TRUNK_PITCH)
        col[n] = snap(x)
    order = sorted(col, key=lambda n: col[n])
    shift = max(0.0, col[order[-1]] - (xb1 - 0.5))
    col = {n: snap(v - shift) for n, v in col.items()}
    assert min(col.values()) >= XB0 + 0.4, "columns overflow the rows"

    # tracks: one metal2 run per net and side in a row, levels packed
    x_m0 = snap(xb1 + 5.5)  # capm of the Miller caps
    x_zn, x_zp = snap(x_m0 - 4.2), snap(x_m0 - 3.0)  # ZN climbs past CCP: outside ZP; 1.34 from capm
    x_tab = snap(x_m0 - 1.6)
    extra = {("sinks", "above", "OUTP"): [x_tab], ("mirror", "above", "OUTN"): [x_tab],
             ("sinks", "above", "ZP"): [x_zp], ("sinks", "above", "ZN"): [x_zn]}
    for row in rows:
        for side in ("above", "below"):
            iv = {}
            for net, x in row[side]:
                iv.setdefault(net, []).append(x)
            for net, xs in iv.items():
                if net in col:
                    xs.append(col[net])
                xs += extra.get((row["name"], side, net), [])
            row[side + "_iv"] = {n: (min(xs) - 0.25, max(xs) + 0.25) for n, xs in iv.items()}
            row[side + "_lv"] = _levels(row[side + "_iv"])

    # y: rows stacked; the VDD well around mirror and loads
    def heights(row):
        nb = 1 + max(row["below_lv"].values(), default=-1)
        na = 1 + max(row["above_lv"].values(), default=-1)
        wmax = max(isl["w"] for isl, _, _ in row["placed"])
        below = (0.2 + (nb - 1) * TRACK_PITCH + 0.2 + 0.45) if nb else 0.3
        return nb, na, below, wmax

    def place(row, base):
        nb, na, below, wmax = heights(row)
        by0 = base + below
        row["y_d"] = snap(by0 + BAR + HEAD_GAP)
        row["by0"] = snap(by0)
        ytop = row["y_d"] + wmax
        row["ty_below"] = {n: snap(by0 - 0.65 - k * TRACK_PITCH) for n, k in row["below_lv"].items()}
        row["ty_above"] = {n: snap(ytop + 0.55 + k * TRACK_PITCH) for n, k in row["above_lv"].items()}
        row["top"] = snap(ytop + 0.55 + (na - 1) * TRACK_PITCH + 0.2) if na else snap(ytop + 0.3)
        return row["top"]

    byname = {row["name"]: row for row in rows}
    y = place(byname["sinks"], RING + 0.6)
    y = place(byname["pair1"], y + 0.4)
    y = place(byname["pair2"], y + 0.4)
    ptap0_y = snap(y + 0.5)  # substrate tap below the choppers' NMOS (latch-up, LU.2)
    y = place(byname["chopn"], ptap0_y + RING + 0.5)
    ptap_y = snap(y + 0.5)  # substrate tap under the VDD well (latch-up: n-diff within 15 um of a p-tap)
    nring_y0 = snap(ptap_y + RING + 0.6)
    y = place(byname["chopp"], nring_y0 + RING + 0.4)
    ntap0_y = snap(y + 0.5)  # n-tap above the choppers' PMOS (latch-up, LU.3)
    y = place(byname["mirror"], ntap0_y + RING + 0.5)
    y = place(byname["loads1"], y + 0.4)
    ntap_y = snap(y + 0.5)  # n-tap between the load rows (latch-up: p-diff within 15 um of an n-tap)
    y = place(byname["loads2"], ntap_y + RING + 0.5)
    nring_y1 = snap(y + 0.4 + RING)

    # devices, strips, stubs, tracks
    track_pts = {}
    for row in rows:
        for isl, xd, _ in row["placed"]:
            m = mos(cell, xd, row["y_d"], isl["kind"], isl["w"], isl["l"], len(isl["gates"]), isl["lvt"],
                    isl["gates"])
            sd, (ly0, ly1), bars = m["sd"], m["sd_y"], m["bars"]
            for i, net in enumerate(isl["regions"]):
                if net is None:
                    continue
                ty = row["ty_above"][net]
                rect(cell, "met1", sd[i] - 0.16, ly1 - 0.1, sd[i] + 0.16, ty + 0.16)
                via_stack(cell, sd[i], ty, "met1", "met2")
            nb = len(bars)
            for b, (net, box, fingers) in enumerate(bars):
                for end, i, edge in (("l", 0, box[0]), ("r", -1, box[2])):
                    if end in isl["ties"] and ((end == "l" and b == 0) or (end == "r" and b == nb - 1)):
                        rect(cell, "met1", sd[i] - 0.16, box[1], sd[i] + 0.16, ly0 + 0.1)
                        rect(cell, "met1", min(sd[i], edge), box[1], max(sd[i], edge), box[3])
            if isl["well"]:
                tx0, tx1 = xd - TAP_X, xd - 0.5
                yy0, yy1 = row["y_d"], row["y_d"] + isl["w"]
                tap_strip(cell, tx0, yy0, tx1, yy1, "n")
                ym = (ly0 + ly1) / 2
                rect(cell, "met1", tx1 - 0.1, ym - 0.16, sd[0], ym + 0.16)
                rect(cell, "nwell", tx0 - 0.18, yy0 - 0.18, xd + m["width"] + 0.18, yy1 + 0.18)
        for net, x in row["below"]:
            ty = row["ty_below"][net]
            rect(cell, "met1", x - 0.16, ty - 0.16, x + 0.16, row["by0"] + 0.1)
            via_stack(cell, x, ty, "met1", "met2")
        for side in ("above", "below"):
            for net, (lo, hi) in row[side + "_iv"].items():
                ty = row["ty_" + side][net]
                rect(cell, "met2", lo, ty - TRACK_W / 2, hi, ty + TRACK_W / 2)
                track_pts.setdefault(net, []).append(ty)

    # rings: the substrate at the cell's edge, the VDD well
    pmos = [byname[n] for n in ("chopp", "mirror", "loads1", "loads2")]
    px0 = min(xd for row in pmos for _, xd, _ in row["placed"])
    px1 = max(xd + m["width"] for row in pmos for _, xd, m in row["placed"])
    nring = (snap(px0 - 0.6 - RING), nring_y0, snap(px1 + 0.6 + RING), nring_y1)
    tap_ring(cell, nring, "n")
    tap_strip(cell, nring[0], ntap_y, nring[2], ntap_y + RING, "n", metal=False, inset=0.6)
    tap_strip(cell, nring[0], ntap0_y, nring[2], ntap0_y + RING, "n", metal=False, inset=0.6)
    ym_ccp = RING + 1.5
    ty_on = byname["mirror"]["ty_above"]["OUTN"]  # CCN's plate must take the mirror row's OUTN track
    ym_ccn = snap(max(ym_ccp + CC_W + 2.2, ty_on - CC_W + 2.0))
    x_max = snap(x_m0 + CC_W + 0.5 + 1.0 + RING)
    y_max = snap(max(nring_y1 + 0.6 + RING, ym_ccn + CC_W + 0.5 + 1.0 + RING, max(STRAPS.values()) + 2))
    tap_ring(cell, (0, 0, x_max, y_max), "p", flush="l")  # li and met1 merge with SC1's ring
    nmos = [byname[n] for n in ("sinks", "pair1", "pair2", "chopn")]
    nx0 = min(xd for row in nmos for _, xd, _ in row["placed"])
    nx1 = max(xd + m["width"] for row in nmos for _, xd, m in row["placed"])
    for yt in (ptap0_y, ptap_y):
        tap_strip(cell, min(nx0, col["VSS"] - 0.5), yt, max(nx1, col["VSS"] + 0.5), yt + RING, "p")

    # metal3 columns
    ends = {n: [] for n in col}
    for row in rows:
        for side in ("above", "below"):
            for net, ty in row["ty_" + side].items():
                if net in col:
                    ends[net].append(ty)
                    via_stack(cell, col[net], ty, "met2", "met3")
    ends["VSS"] += [0.26, snap(ptap_y + RING / 2)]
    via_stack(cell, col["VSS"], snap(ptap0_y + RING / 2), "met1", "met3")
    via_stack(cell, col["VSS"], snap(ptap_y + RING / 2), "met1", "met3")
    via_stack(cell, col["VSS"], 0.26, "met1", "met3")
    yv = snap(nring_y0 + RING / 2)
    ends["VDD"].append(yv)
    via_stack(cell, col["VDD"], yv, "met1", "met3")
    ports = {}
    for net, ys in STRAPS.items():
        rect(cell, "met2", 0, ys - STRAP_W / 2, STRAP_LEN, ys + STRAP_W / 2)
        ports[net] = ("met2", 0.4, ys)
        if net == "VSS":
            via_stack(cell, 0.205, ys, "met1", "met2", ny=2)
            continue
        via_stack(cell, 0.85, ys, "met2", "met4")
        wire(cell, "met4", 0.85, ys, col[net], ys, FEED_W)
        via_stack(cell, col[net], ys, "met3", "met4")
        ends[net].append(ys)
    for i, net in enumerate(CENTRE):  # each differential column as long as its mirror (review D8)
        twin = CENTRE[len(CENTRE) - 1 - i]
        if net and twin:
            ends[net] = ends[net] + [min(ends[twin]), max(ends[twin])]
    for net, ys in ends.items():
        rect(cell, "met3", col[net] - TRUNK_W / 2, min(ys) - 0.25, col[net] + TRUNK_W / 2, max(ys) + 0.25)

    # Miller caps: bottom plate (metal3) on OUT, top plate (metal4) to the Rz drain
    ccp = mim(cell, x_m0, ym_ccp, CC_W, CC_W)
    ccn = mim(cell, x_m0, ym_ccn, CC_W, CC_W)
    for cap, row, net in ((ccp, byname["sinks"], "OUTP"), (ccn, byname["mirror"], "OUTN")):
        ty = row["ty_above"][net]
        assert cap["bot"][1] + 0.5 < ty < cap["bot"][3] - 0.5, f"{net} track misses its cap"
        rect(cell, "met3", x_tab - 0.25, ty - 0.4, cap["bot"][0] + 0.1, ty + 0.4)
        via_stack(cell, x_tab, ty, "met2", "met3")
    for cap, net, xz in ((ccp, "ZP", x_zp), (ccn, "ZN", x_zn)):
        ty = byname["sinks"]["ty_above"][net]
        via_stack(cell, xz, ty, "met2", "met4")
        yc = snap((cap["top"][1] + cap["top"][3]) / 2)
        wire(cell, "met4", xz, ty, xz, yc, 0.8)
        wire(cell, "met4", xz, yc, cap["top"][0] + 1.0, yc, 0.8)

    irow = byname["mirror"]
    ports["IB"] = ("met2", col["IB"], irow["ty_above"]["IB"] if "IB" in irow["ty_above"] else irow["ty_below"]["IB"])
    for net in ("CH", "CHB"):  # the choppers' clocks, on their NMOS row's gate tracks
        ports[net] = ("met2", col[net], byname["chopn"]["ty_below"][net])
    inner = {}
    for net in PROBES:  # named for benches, no ports of the schematic
        row = next(r for r in rows if net in r["ty_above"])
        inner[net] = ("met2", snap(row["above_iv"][net][0] + 0.3), row["ty_above"][net])
    if probes is not None:
        probes.update(inner)
    if labels:
        for net, (layer, x, y) in (ports | inner).items():
            label(cell, net, layer, x, y)
    return cell, ports

