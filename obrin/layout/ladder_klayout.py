"""The rppd ladder drawn with KLayout from the kit's own rppd PCell.

Run by the kit's Python (`$PYTHON_EXE`, which carries the klayout module),
not by OBRIN's venv; obrin.layout.ladder starts it and reads what it writes.
It imports nothing of OBRIN: everything it knows comes from its argument
files and from the kit under $PDK_ROOT.

    $PYTHON_EXE ladder_klayout.py build SPEC.json
        SPEC: {"kit": <ihp-sg13g2 folder>, "top": <cell name>,
               "devices": [[w_um, l_um], ...], "nodes": [name, ...],
               "gds": <path>, "geometry": <path>}
        writes the GDS and, beside it, the geometry the LEF is written from
        (size, pins, obstructions, devices), in microns.
    $PYTHON_EXE ladder_klayout.py read GDS OUT.json
        what a GDS holds, read back from its layers alone (not from the
        build's record): each rppd body (PolyRes under SalBlock, inside pSD)
        with its width and length, and the top cell's pins and labels.

How the ladder is drawn: device k joins node k and node k+1. The devices
stand in one row, bodies vertical, each a PCell variant of the kit's rppd
(b = 0, one stripe) with the case's w and l. Consecutive devices are joined
in Metal1 across their contact heads, alternately at the top and at the
bottom: the serpentine the kit's own segmented rppd draws (res_base_code.py,
SegmentConnection 'Serial'). Each device stands as close to the previous
one as the kit's spacing rules allow (read from sg13g2_tech_mod.json, the
file the DRC deck reads too). Their feet stand in one line: where two
joined devices differ in length, the bar runs at the longer one's head and
a Metal1 strap rises to it from the shorter one's. A ladder node is the
join's bar (or, at the two ends, the free head): its pin shape is that
Metal1, its label the node's name on Metal1.text, where the kit's LVS deck
takes Metal1 labels from.
"""
from __future__ import annotations

import json
import math
import os
import re
import sys
from pathlib import Path


def _kit_paths(kit: Path) -> dict:
    k = kit / "libs.tech/klayout"
    return {"python": k / "python", "cni": k / "python/pycell4klayout-api/source/python",
            "lyp": k / "tech/sg13g2.lyp", "rules": k / "python/sg13g2_pycell_lib/sg13g2_tech_mod.json"}


def read_lyp(path: Path) -> dict:
    """Layer name (as the kit's layer properties name it, 'Metal1.pin') ->
    (GDS layer, datatype)."""
    text = path.read_text()
    out = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>\s*([^<\s]+)\s*</name>", block)
        src = re.search(r"<source>\s*(\d+)/(\d+)", block)
        if name and src:
            out[name.group(1)] = (int(src.group(1)), int(src.group(2)))
    return out


# the layers a placement keeps apart, each with the kit's space rule (the
# drc_rules key of sg13g2_tech_mod.json); pairs of different layers with
# theirs. A rppd PCell draws GatPoly heads, PolyRes body, SalBlock, pSD and
# EXTBlock around it, Cont and Metal1 in its heads.
SAME_LAYER_SPACE = {"GatPoly.drawing": "Gat_b", "pSD.drawing": "pSD_b", "SalBlock.drawing": "Sal_b",
                    "EXTBlock.drawing": "EXTB_b", "Cont.drawing": "Cnt_b", "Metal1.drawing": "M1_b"}
CROSS_SPACE = [("EXTBlock.drawing", "pSD.drawing", "EXTB_c"), ("pSD.drawing", "EXTBlock.drawing", "EXTB_c"),
               ("SalBlock.drawing", "GatPoly.drawing", "Sal_d"), ("GatPoly.drawing", "SalBlock.drawing", "Sal_d"),
               ("SalBlock.drawing", "Cont.drawing", "Sal_e"), ("Cont.drawing", "SalBlock.drawing", "Sal_e")]


def build(spec: dict) -> None:
    kit = Path(spec["kit"])
    p = _kit_paths(kit)
    sys.path[:0] = [str(p["python"]), str(p["cni"])]
    import pya                                        # noqa: E402  (the klayout module's pya)
    import sg13g2_pycell_lib                          # noqa: F401,E402  registers library SG13_dev

    layers = read_lyp(p["lyp"])
    rules = json.loads(p["rules"].read_text())["drc_rules"]
    grid = float(rules["grid"])
    ly = pya.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(spec["top"])
    L = {n: ly.layer(*layers[n]) for n in ("Metal1.drawing", "Metal1.pin", "Metal1.text", "PolyRes.drawing",
                                           "prBoundary.drawing", *SAME_LAYER_SPACE)}

    def um(v):
        return round(v * ly.dbu, 6)

    def dbu_up(x_um):           # a distance in dbu, up to the kit's grid
        g = round(grid / ly.dbu)
        return int(math.ceil(round(x_um / ly.dbu, 6) / g) * g)

    devices = [tuple(map(float, d)) for d in spec["devices"]]
    nodes = list(spec["nodes"])
    if len(nodes) != len(devices) + 1:
        raise SystemExit(f"{len(devices)} devices need {len(devices) + 1} nodes, got {len(nodes)}")
    variants = {}
    for w, l in devices:
        if (w, l) in variants:
            continue
        cell = ly.create_cell("rppd", "SG13_dev", {"w": w * 1e-6, "l": l * 1e-6, "b": 0})
        if cell is None:
            raise SystemExit("the kit's PCell library SG13_dev has no rppd")
        ext = {}
        for n in SAME_LAYER_SPACE:
            b = cell.bbox_per_layer(L[n])
            if not b.empty():
                ext[n] = b
        heads = sorted((s.box for s in cell.shapes(ly.layer(*layers["Metal1.pin"])).each() if s.is_box()),
                       key=lambda b: b.bottom)
        body = [s.box for s in cell.shapes(L["PolyRes.drawing"]).each() if s.is_box()]
        if len(heads) != 2 or len(body) != 1:
            raise SystemExit(f"rppd w={w} l={l}: the PCell drew {len(heads)} Metal1 pins and "
                             f"{len(body)} PolyRes bodies, not 2 and 1")
        variants[(w, l)] = {"cell": cell, "ext": ext, "heads": heads, "body": body[0]}

    # x: each device as close to the previous one as every space rule allows
    xs = [0]
    for k in range(1, len(devices)):
        a, b = variants[devices[k - 1]], variants[devices[k]]
        need = []
        for n, key in SAME_LAYER_SPACE.items():
            if n in a["ext"] and n in b["ext"]:
                need.append(xs[-1] + a["ext"][n].right + dbu_up(float(rules[key])) - b["ext"][n].left)
        for na, nb, key in CROSS_SPACE:
            if na in a["ext"] and nb in b["ext"]:
                need.append(xs[-1] + a["ext"][na].right + dbu_up(float(rules[key])) - b["ext"][nb].left)
        xs.append(max(need))
    g = round(grid / ly.dbu)
    xs = [int(math.ceil(x / g) * g) for x in xs]

    head_at = []            # (bottom head, top head) of each placed device, top-cell dbu
    for k, d in enumerate(devices):
        v = variants[d]
        t = pya.Trans(xs[k], 0)       # every foot in one line
        top.insert(pya.CellInstArray(v["cell"].cell_index(), t))
        head_at.append([h.transformed(t) for h in v["heads"]])

    pins = {}
    joins = []
    for k in range(len(devices) - 1):
        side = 1 if k % 2 == 0 else 0
        h1, h2 = head_at[k][side], head_at[k + 1][side]
        lo, hi = sorted((h1, h2), key=lambda h: h.bottom)
        # the bar at the higher head; a strap up from the lower one when the
        # two lengths differ (bottoms stay in one line, the macro no taller
        # than its longest device)
        bar = pya.Box(min(h1.left, h2.left), hi.bottom, max(h1.right, h2.right), hi.top)
        joins.append(bar)
        if lo.bottom != hi.bottom:
            joins.append(pya.Box(lo.left, lo.bottom, lo.right, hi.top))
        pins[nodes[k + 1]] = bar
    pins[nodes[0]] = head_at[0][0]          # join 0 is at the top: the first node is device 0's foot
    last = len(devices) - 1
    pins[nodes[-1]] = head_at[last][1 if last % 2 == 0 else 0] if last > 0 else head_at[0][1]
    for bar in joins:
        top.shapes(L["Metal1.drawing"]).insert(bar)
    for name, box in pins.items():
        top.shapes(L["Metal1.pin"]).insert(box)
        top.shapes(L["Metal1.text"]).insert(pya.Text(name, pya.Trans(box.center().x, box.center().y)))

    # the macro's boundary: every shape, out to the grid, moved to the origin
    bb = top.bbox()
    bnd = pya.Box(int(math.floor(bb.left / g) * g), int(math.floor(bb.bottom / g) * g),
                  int(math.ceil(bb.right / g) * g), int(math.ceil(bb.top / g) * g))
    shift = pya.Trans(-bnd.left, -bnd.bottom)
    top.transform(shift)
    bnd = bnd.transformed(shift)
    top.shapes(L["prBoundary.drawing"]).insert(bnd)

    def rect(b):
        b = b.transformed(shift)
        return [um(b.left), um(b.bottom), um(b.right), um(b.top)]

    # OBS: Metal1 everywhere in the macro but the pins and the kit's Metal1
    # space around them, so a router passes over the bodies in Metal2 and
    # reaches a pin from above
    m1_space = dbu_up(float(rules["M1_b"]))
    free = pya.Region(bnd) - pya.Region([b.transformed(shift) for b in pins.values()]).sized(m1_space)
    obs = [[um(r.left), um(r.bottom), um(r.right), um(r.top)]
           for r in sorted((p.bbox() for p in free.decompose_trapezoids_to_region(pya.Polygon.TD_htrapezoids).each()),
                           key=lambda b: (b.bottom, b.left))]
    geometry = {
        "top": spec["top"], "dbu_um": ly.dbu, "grid_um": grid,
        "size_um": [um(bnd.width()), um(bnd.height())],
        "pins": {n: {"layer": "Metal1", "rect": rect(pins[n])} for n in nodes},
        "obs": {"Metal1": obs},
        "devices": [{"w_um": w, "l_um": l, "cell": variants[(w, l)]["cell"].name,
                     "body": rect(variants[(w, l)]["body"].transformed(pya.Trans(xs[k], 0))),
                     "nodes": [nodes[k], nodes[k + 1]]} for k, (w, l) in enumerate(devices)],
        "rules": {"space_rules": sorted(set(SAME_LAYER_SPACE.values()) | {c[2] for c in CROSS_SPACE}),
                  "from": str(p["rules"])},
        "pcell": {"library": "SG13_dev", "name": "rppd", "from": str(p["python"] / "sg13g2_pycell_lib")},
    }
    Path(spec["gds"]).parent.mkdir(parents=True, exist_ok=True)
    ly.write(spec["gds"])
    Path(spec["geometry"]).write_text(json.dumps(geometry, indent=1) + "\n")


def read(gds: str, out: str, kit: str) -> None:
    """What the GDS holds, from its layers only, flattened: every PolyRes
    body that lies under SalBlock and inside pSD (an rppd body: the kit's
    LVS recognises rppd by these layers), measured as the rectangle it is,
    width across and length along the current (between its two GatPoly
    heads); the top cell's Metal1 pin shapes and Metal1.text labels."""
    import klayout.db as db
    layers = read_lyp(_kit_paths(Path(kit))["lyp"])
    ly = db.Layout()
    ly.read(gds)
    tops = ly.top_cells()
    res = {"tops": [c.name for c in tops], "bodies": [], "pins": [], "labels": [], "dbu_um": ly.dbu}
    if len(tops) != 1:
        Path(out).write_text(json.dumps(res, indent=1))
        return
    top = tops[0]

    def um(v):
        return round(v * ly.dbu, 6)

    def rect(b):
        return [um(b.left), um(b.bottom), um(b.right), um(b.top)]

    def region(name):
        li = ly.find_layer(*layers[name])
        return db.Region() if li is None else db.Region(top.begin_shapes_rec(li))

    body = region("PolyRes.drawing").merged() & region("SalBlock.drawing") & region("pSD.drawing")
    poly = region("GatPoly.drawing").merged()
    for p in body.each():
        b = p.bbox()
        heads = [h.bbox() for h in poly.interacting(db.Region(p)).each()]
        vertical = any(h.top <= b.bottom or h.bottom >= b.top for h in heads) or not heads
        w, l = (b.width(), b.height()) if vertical else (b.height(), b.width())
        res["bodies"].append({"rect_um": rect(b), "w_um": um(w), "l_um": um(l), "rectangle": p.is_box(),
                              "heads": len(heads)})
    li = ly.find_layer(*layers["Metal1.pin"])
    if li is not None:
        for s in top.shapes(li).each():
            b = s.bbox()
            res["pins"].append({"layer": "Metal1", "rect_um": rect(b)})
    li = ly.find_layer(*layers["Metal1.text"])
    if li is not None:
        for s in top.shapes(li).each():
            if s.is_text():
                t = s.text
                res["labels"].append({"layer": "Metal1", "text": t.string,
                                      "at_um": [um(t.x), um(t.y)]})
    bnd = ly.find_layer(*layers["prBoundary.drawing"])
    res["boundary_um"] = [rect(s.bbox()) for s in top.shapes(bnd).each()] if bnd is not None else []
    Path(out).write_text(json.dumps(res, indent=1) + "\n")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "build":
        build(json.loads(Path(sys.argv[2]).read_text()))
    elif len(sys.argv) == 5 and sys.argv[1] == "read":
        read(sys.argv[2], sys.argv[3], sys.argv[4])
    else:
        raise SystemExit(__doc__)
