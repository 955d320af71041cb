"""cayds_int1, the drawn core: cayds_sc1 and cayds_ota1 joined by abutment; writes the three GDS files."""
import os
import sys

import gdstk

if __package__ in (None, ""):  # run as python3 layout/int1.py
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from layout import ota1, sc1  # noqa: E402
from layout.devices import IMPLANT, label  # noqa: E402

CELL = "cayds_int1"
OUT = "build/gds"
# ports of cells/cayds_int1.spice
PORTS = ["VINP", "VINN", "BPP", "BPN", "OUTP", "OUTN", "VCM", "IB", "P1", "P1B", "P1DS", "P1DSB",
         "P1DX", "P1DXB", "P2", "P2B", "P2D", "P2DB", "CH", "CHB", "RSTI", "RSTIB", "VDD", "VSS"]
JOINT = {"VSS": "VSS", "VDD": "VDD", "SUMP": "INN", "SUMN": "INP",  # SC1 strap: OTA strap
         "OUTP": "OUTP", "OUTN": "OUTN", "CMC": "CMC", "VBC": "VBC"}


def build(lib):
    """Both leaves and the assembly into lib: SC1 at the origin, OTA1 against its right edge.
    Returns (top, leaves, ports) with ports {net: (layer, x, y)} in the top cell's um."""
    sc, sc_ports = sc1.build(lib)
    ota, ota_ports = ota1.build(lib)
    for a, b in JOINT.items():  # the abutment contract
        assert sc1.STRAPS[a] == ota1.STRAPS[b], f"strap {a}/{b} off"
    (ox0, oy0), _ = ota.bounding_box()  # ring implants 0.125 past the edges
    (_, sy0), (sx1, _) = sc.bounding_box()
    assert abs(ox0 + IMPLANT) < 1e-6 and abs(sx1 - IMPLANT - sc1.W) < 1e-6 and oy0 == sy0, "edges off"
    top = lib.new_cell(CELL)
    top.add(gdstk.Reference(sc, (0, 0)))
    top.add(gdstk.Reference(ota, (sc1.W, 0)))
    ports = {}
    for net in PORTS:
        if net in sc_ports:
            ports[net] = sc_ports[net]
        else:
            layer, x, y = ota_ports[net]
            ports[net] = (layer, x + sc1.W, y)
    for net, (layer, x, y) in ports.items():
        label(top, net, layer, x, y)
    return top, [sc, ota], ports


def write(out=OUT):
    """Write cayds_sc1.gds, cayds_ota1.gds and cayds_int1.gds into out; returns the top cell and ports."""
    lib = gdstk.Library()
    top, leaves, ports = build(lib)
    os.makedirs(out, exist_ok=True)
    for cell in leaves:
        one = gdstk.Library()
        one.add(cell)
        one.write_gds(os.path.join(out, cell.name + ".gds"))
    lib.write_gds(os.path.join(out, CELL + ".gds"))
    return top, leaves, ports


if __name__ == "__main__":
    top, leaves, ports = write()
    for cell in leaves + [top]:
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"{cell.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, bbox ({x0:.3f}, {y0:.3f}) ({x1:.3f}, {y1:.3f})")
    for net, (layer, x, y) in ports.items():
        print(f"  {net:5s} {layer} ({x:.3f}, {y:.3f})")
