# ------------------------------------------------------------------------------
# guard_ring_cases.py    synthetic quad-with-guard-ring GDS for the ring check
# ------------------------------------------------------------------------------
from __future__ import annotations

import klayout.db as kdb

# SG13G2 has no tap layer: the ring is drawn on Activ and made p tap by pSD
LAYERS = {
    "sky130": {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
               "li1": (67, 20), "psdm": (94, 20), "nsdm": (93, 44), "nwell": (64, 20)},
    "sg13g2": {"diff": (1, 0), "tap": (1, 0), "poly": (5, 0), "licon": (6, 0),
               "li1": (8, 0), "psdm": (14, 0), "nsdm": (7, 0), "nwell": (31, 0)},
}
TOP, QUAD = "meerkat_iref", "meerkat_iref_quad"
DEVICES = kdb.DBox(0, -0.13, 4.5, 2.08)  # extent of the device array in the quad
SIDES = ("left", "right", "bottom", "top")
CUT, PITCH = 0.17, 0.34


def _nfet(layout: kdb.Layout, layer) -> kdb.Cell:
    cell = layout.create_cell("meerkat_nfet")
    put = lambda name, *box: cell.shapes(layer(name)).insert(kdb.DBox(*box))
    put("diff", 0, 0, 0.9, 0.65)
    put("poly", 0.375, -0.13, 0.525, 0.78)
    for x in (0.1, 0.63):  # source and drain contacts
        put("licon", x, 0.24, x + CUT, 0.41)
        put("li1", x - 0.05, 0.2, x + CUT + 0.05, 0.45)
    return cell


def _split(box: kdb.DBox, gap: float) -> list[kdb.DBox]:
    """The bar, or two pieces of it with a gap of `gap` um across its middle."""
    if not gap:
        return [box]
    mid = box.center().x
    return [kdb.DBox(box.left, box.bottom, mid - gap / 2, box.top),
            kdb.DBox(mid + gap / 2, box.bottom, box.right, box.top)]


def build(path, kit, *, width=None, margin=None, drop=None, gap=0.0, li_gap=0.0,
          implant=("psdm",), implant_gap=0.0, nwell=False, no_licon=None, stray=None,
          ring=True, devices=True, place=True, top_tap=True, pfet=True, top=TOP,
          quad=QUAD) -> dict:
    """Write one case in the layers of `kit` to `path`; return {"licon_on_ring": n}.

    width, margin: {side: um} over 0.3 / 0.5; drop: side left out of the ring;
    gap, li_gap, implant_gap: cut across the top bar of the tap / li1 / the
    implants; implant: layers over the ring; nwell: nwell over the ring;
    no_licon: side without cuts; stray: extra device "touch", "overlap",
    "near" (1 nm off) or "outside" the ring; pfet: the pfet outside the quad.
    """
    w = {s: 0.3 for s in SIDES} | (width or {})
    m = {s: 0.5 for s in SIDES} | (margin or {})
    layout = kdb.Layout()
    layout.dbu = 0.001
    layer = lambda name: layout.layer(*LAYERS[kit][name])
    # an nfet cell left unplaced would still bring its layers into the file
    nfet = _nfet(layout, layer) if devices or stray == "outside" else None
    cell = layout.create_cell(quad)
    put = lambda name, box: cell.shapes(layer(name)).insert(box)
    if devices:
        cell.insert(kdb.DCellInstArray(nfet.cell_index(), kdb.DTrans(), kdb.DVector(1.2, 0),
                                       kdb.DVector(0, 1.3), 4, 2))
        put("nsdm", DEVICES.enlarged(0.125, 0.125))
    d = DEVICES
    inner = kdb.DBox(d.left - m["left"], d.bottom - m["bottom"], d.right + m["right"], d.top + m["top"])
    outer = kdb.DBox(inner.left - w["left"], inner.bottom - w["bottom"],
                     inner.right + w["right"], inner.top + w["top"])
    bars = {"left": kdb.DBox(outer.left, outer.bottom, inner.left, outer.top),
            "right": kdb.DBox(inner.right, outer.bottom, outer.right, outer.top),
            "bottom": kdb.DBox(inner.left, outer.bottom, inner.right, inner.bottom),
            "top": kdb.DBox(inner.left, inner.top, inner.right, outer.top)}
    cuts = 0
    for side, bar in bars.items():
        if side == drop:
            continue
        for piece in _split(bar, gap if side == "top" else 0):
            if ring:
                put("tap", piece)
        for piece in _split(bar, implant_gap if side == "top" else 0):
            for name in implant:
                put(name, piece.enlarged(0.125, 0.125))
            if nwell:
                put("nwell", piece.enlarged(0.18, 0.18))
        for piece in _split(bar, li_gap if side == "top" else 0):
            put("li1", piece)
        if side == no_licon or not ring:
            continue
        c = bar.center()
        along = (inner.bottom, inner.top) if side in ("left", "right") else (inner.left, inner.right)
        at = along[0] + 0.1
        while at + CUT <= along[1] - 0.1:
            x, y = (c.x - CUT / 2, at) if side in ("left", "right") else (at, c.y - CUT / 2)
            put("licon", kdb.DBox(x, y, x + CUT, y + CUT))
            cuts, at = cuts + 1, at + PITCH
    if stray == "outside":  # a whole device, 0.5 um beyond the right of the ring
        cell.insert(kdb.DCellInstArray(nfet.cell_index(), kdb.DTrans(outer.right + 0.5, 0)))
    elif stray:
        x = {"touch": inner.left, "overlap": inner.left - 0.1, "near": inner.left + 0.001}[stray]
        put("diff", kdb.DBox(x, 0.1, inner.left + 0.3, 0.5))

    chip = layout.create_cell(top)
    if place:
        chip.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(kdb.DTrans.R90, 30.0, 5.0)))
    pmos = kdb.DBox(40, 0, 41, 0.65)  # a pfet in nwell and an n tap, outside the quad
    if pfet:
        for name, box in (("nwell", pmos.enlarged(1, 1)), ("diff", pmos),
                          ("psdm", pmos.enlarged(0.125, 0.125)), ("poly", kdb.DBox(40.4, -0.13, 40.55, 0.78))):
            chip.shapes(layer(name)).insert(box)
    if top_tap:
        chip.shapes(layer("tap")).insert(kdb.DBox(40, 1.2, 41, 1.5))
    layout.write(str(path))
    return {"licon_on_ring": cuts}
