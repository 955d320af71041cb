"""Wiring capacitance of the joined nets: the assembly's extraction beside the leaves' and the estimates."""
import os
import sys
import time

NETS = ["SUMP", "SUMN", "OUTP", "OUTN", "CMC", "VBC"]
OTA_NAME = {"SUMP": "INN", "SUMN": "INP"}  # the OTA's port on an SC1 net
OLD_CW = {"SUMP": 5, "SUMN": 5, "OUTP": 10, "OUTN": 10}  # cayds_sc1's CW* before it was drawn (d520e24), fF
WIRES = "benches/int1_wires.inc"


def couplings(path):
    """Extracted capacitors of a netlist {(NET, NET): fF}, upper-case names, both orders."""
    pair = {}
    for line in open(path):
        w = line.split()
        if len(w) >= 4 and w[0][0] in "Cc":
            a, b, c = w[1].upper(), w[2].upper(), float(w[3]) * 1e15
            pair[(a, b)] = pair.get((a, b), 0.0) + c
            if a != b:
                pair[(b, a)] = pair.get((b, a), 0.0) + c
    return pair


def wiring(path):
    """Total extracted capacitance on each net {NET: fF}."""
    tot = {}
    for (a, _), c in couplings(path).items():
        tot[a] = tot.get(a, 0.0) + c
    return tot


def estimates(path=WIRES):
    """{NET: fF} of cayds_int1_wires: its capacitors' first node."""
    out = {}
    for line in open(path):
        w = line.split()
        if len(w) >= 4 and w[0][0] in "Cc":
            out[w[1].upper()] = float(w[3].lower().rstrip("f"))
    return out


def main(folder):
    files = {c: os.path.join(folder, f"cayds_{c}.spice") for c in ("int1", "sc1", "ota1")}
    for c, f in files.items():
        print(f"{c:5s} {f}, {time.strftime('%Y-%m-%d %H:%M', time.localtime(os.path.getmtime(f)))}")
    asm, sc, ota = (wiring(files[c]) for c in ("int1", "sc1", "ota1"))
    est = estimates()
    print("\nwiring capacitance, fF")
    head = ("net", "int1", "sc1", "ota1", "sc1+ota1", "added", "int1_wires", "old CW*")
    print("{:5s} {:>7s} {:>7s} {:>7s} {:>9s} {:>7s} {:>11s} {:>8s}".format(*head))
    for net in NETS:
        a, s, o = asm.get(net, 0.0), sc.get(net, 0.0), ota.get(OTA_NAME.get(net, net), 0.0)
        old = f"{OLD_CW[net]:8.0f}" if net in OLD_CW else f"{'-':>8s}"
        print(f"{net:5s} {a:7.1f} {s:7.1f} {o:7.1f} {s + o:9.1f} {a - s - o:7.2f} {est.get(net, 0):11.0f} {old}")
    print("added: the assembly less its two leaves, what abutment adds")
    pair = couplings(files["int1"])
    print("\nlargest parts in int1, fF")
    for net in NETS:
        part = sorted(((c, b) for (a, b), c in pair.items() if a == net), reverse=True)[:5]
        print(f"{net:5s} " + ", ".join(f"{b} {c:.1f}" for c, b in part))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/int1_core/netlists")
