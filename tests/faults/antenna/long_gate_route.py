"""DELIBERATE TEST BUG (planted antenna fault, tests/test_antenna.py): not a design change.

Applied to a COPY of a generated block's GDS: a long straight wire on a routing metal is
added at the labelled pin of one net of the block, running away from the block (left of a
pin on the left half, right of one on the right half). plant() refuses a wire that would
touch any shape of that layer other than the one under the label, so the net keeps its
devices and gains only metal area; on a net with only gates and no diffusion, that area
over the net's gate area is the antenna ratio the kit's check measures. The layer, its label
purpose and its width come from the kit's layout facts (kits/<kit>/layout.yaml, read through
icicle.layout.tech).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from icicle.layout.tech import Tech


def plant(kit: str, gds_in: Path, gds_out: Path, cell: str, net: str, length_um: float,
          layer: str = "metal3", width_factor: float = 2.0) -> tuple:
    """Write gds_out: gds_in with a wire `length_um` long on `layer` (width_factor x the
    layer's minimum width) from the label `net` of `cell` outward. Returns the wire's box
    (um). ValueError if the cell has no such label on the layer."""
    t = Tech(kit)
    ly = kdb.Layout()
    ly.read(str(gds_in))
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"{gds_in}: no cell {cell}")
    at = None
    for purpose in ("label", "pin"):
        if not t.has(layer, purpose):
            continue
        li = ly.find_layer(*t.layer(layer, purpose))
        if li is None:
            continue
        for sh in top.shapes(li).each(kdb.Shapes.STexts):
            if sh.text_string == net:
                at = (sh.text.x, sh.text.y)
                break
        if at:
            break
    if at is None:
        raise ValueError(f"{cell}: no label '{net}' on {layer}")
    x, y = at
    w = t.du(t.rule(layer, "width") * width_factor)
    n = t.du(length_um)
    left = x < top.bbox().center().x
    box = kdb.Box(x - n, y - w // 2, x, y + w // 2) if left else \
        kdb.Box(x, y - w // 2, x + n, y + w // 2)
    metal = kdb.Region(top.begin_shapes_rec(ly.layer(*t.layer(layer)))).merged()
    own = metal.interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1)))
    if own.is_empty():
        raise ValueError(f"{cell}: label '{net}' is on no {layer} shape")
    near = (metal - own).interacting(kdb.Region(box.enlarged(t.du(t.rule(layer, "space")),
                                                             t.du(t.rule(layer, "space")))))
    if not near.is_empty():
        raise ValueError(f"{cell}: a wire from '{net}' would meet other {layer} shapes")
    top.shapes(ly.layer(*t.layer(layer))).insert(box)
    ly.write(str(gds_out))
    return tuple(v * t.dbu for v in (box.left, box.bottom, box.right, box.top))
