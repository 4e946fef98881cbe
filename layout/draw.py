"""Layout of the sampler and the reference buffer"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the kit's SG13_dev PCells

STDCELL_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                           "gds", "sg13g2_stdcell.gds")
OUTPUT = os.path.join(ROOT, "build", "gds")

# layer, datatype
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "MIM": (36, 0), "Vmim": (129, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
# port labels go on each metal's text purpose
LABEL_DATATYPE = 25


class Drawing:
    """One layout with the kit's PCells, one top cell a block"""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.layers = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.stdcells = None

    def cell(self, name):
        return self.layout.create_cell(name)

    def device(self, parent, pcell, params, x, y, rotation=0, mirror=False):
        """Place a kit PCell at (x, y) um, turned by rotation degrees and mirrored about the x axis"""
        params = {key: value for key, value in params.items()}
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise ValueError(f"the kit has no PCell {pcell}")
        trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
        return parent.insert(db.DCellInstArray(cell.cell_index(), trans))

    def standard_cell(self, parent, name, x, y, rotation=0, mirror=False):
        """Place a kit standard cell from its GDS"""
        if self.stdcells is None:
            self.stdcells = db.Layout()
            self.stdcells.read(STDCELL_GDS)
        source = self.stdcells.cell(name)
        if source is None:
            raise ValueError(f"the kit has no standard cell {name}")
        target = self.layout.cell(name)
        if target is None:
            target = self.layout.create_cell(name)
            target.copy_tree(source)
        trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
        return parent.insert(db.DCellInstArray(target.cell_index(), trans))

    def shapes(self, instance, layer):
        """Merged shapes of one layer of a placed instance, in its parent's um, as DBoxes"""
        region = db.Region(instance.cell.begin_shapes_rec(self.layers[layer])).merged()
        region.transform(instance.cplx_trans)
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()),
                      key=lambda box: (box.left, box.bottom))

    def box(self, parent, layer, x1, y1, x2, y2):
        parent.shapes(self.layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, parent, bottom, top, x, y, columns=1, rows=1):
        """Kit via stack centred at (x, y) um, from metal bottom up to metal top"""
        return self.device(parent, "via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": columns,
                                                 "vn_rows": rows}, x, y)

    def label(self, parent, layer, text, x, y):
        """Port label on a metal's text layer, at a point inside that metal"""
        number = LAYERS[layer][0]
        index = self.layout.layer(number, LABEL_DATATYPE)
        parent.shapes(index).insert(db.DText(text, db.DTrans(x, y)))

    def write(self, cell):
        """One GDS a block, with its PCells and standard cells as sub-cells"""
        os.makedirs(OUTPUT, exist_ok=True)
        path = os.path.join(OUTPUT, cell.name + ".gds")
        options = db.SaveLayoutOptions()
        options.add_cell(cell.cell_index())
        self.layout.write(path, options)
        print(f"wrote {os.path.relpath(path, ROOT)}", flush=True)
        return path


# Reference buffer

class Fingers:
    """Active, gate fingers and source/drain strips of a placed nmos or pmos, in um"""

    def __init__(self, drawing, instance):
        self.active = drawing.shapes(instance, "Activ")[0]
        self.gates = drawing.shapes(instance, "GatPoly")
        strips = drawing.shapes(instance, "Metal1")
        self.sources = strips[0::2]
        self.drains = strips[1::2]


def mos(drawing, parent, kind, w, l, ng, x, bottom=None, top=None):
    """nmos or pmos with its active from x, resting on bottom or hanging from top"""
    instance = drawing.device(parent, kind, {"w": w, "l": l, "ng": ng}, x, 0)
    active = drawing.shapes(instance, "Activ")[0]
    instance.transform(db.DTrans(0, bottom - active.bottom if bottom is not None else top - active.top))
    return Fingers(drawing, instance)


def gate_bar(drawing, parent, fingers, side, left=None, right=None):
    """Poly across the gate ends on one side of the active, a contact on each finger, Metal1 over them"""
    active = fingers.active
    sign = 1 if side == "top" else -1
    edge = active.top if side == "top" else active.bottom
    ends = [gate.top if side == "top" else gate.bottom for gate in fingers.gates]
    near = min(ends) if side == "top" else max(ends)
    drawing.box(parent, "GatPoly", fingers.gates[0].left - 0.1, near, fingers.gates[-1].right + 0.1, edge + sign * 0.48)
    for gate in fingers.gates:
        center = gate.center().x
        drawing.box(parent, "Cont", center - 0.08, edge + sign * 0.25, center + 0.08, edge + sign * 0.41)
    left = fingers.gates[0].center().x - 0.13 if left is None else left
    right = fingers.gates[-1].center().x + 0.13 if right is None else right
    drawing.box(parent, "Metal1", left, edge + sign * 0.2, right, edge + sign * 0.46)
    return edge + sign * 0.33


def drain_bar(drawing, parent, strips, y, left=None, right=None, width=0.3):
    """Via1 on each strip at height y, joined by a Metal2 bar"""
    xs = [strip.center().x for strip in strips]
    for x in xs:
        drawing.via(parent, "Metal1", "Metal2", x, y)
        drawing.box(parent, "Metal1", x - 0.105, y - 0.2, x + 0.105, y + 0.2)
    left = min(xs) - 0.145 if left is None else left
    right = max(xs) + 0.145 if right is None else right
    drawing.box(parent, "Metal2", left, y - width / 2, right, y + width / 2)


def to_rail(drawing, parent, fingers, y):
    """Source strips carried on in Metal1 to a rail edge at y"""
    for strip in fingers.sources:
        drawing.box(parent, "Metal1", strip.left, min(y, strip.bottom), strip.right, max(y, strip.top))


def strap(drawing, parent, layer, x, y1, y2, width=0.26):
    drawing.box(parent, layer, x - width / 2, y1, x + width / 2, y2)


def stack(drawing, parent, bottom, top, x, y):
    """Kit via stack with the metals between padded out to their minimum area"""
    drawing.via(parent, bottom, top, x, y)
    for name in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
        drawing.box(parent, name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def tap(drawing, parent, x1, y1, x2, y2):
    """Well tie of Activ under a row of contacts, inside NWell"""
    drawing.box(parent, "Activ", x1, y1, x2, y2)
    drawing.box(parent, "NWell", x1 - 0.31, y1 - 0.31, x2 + 0.31, y2 + 0.31)
    drawing.box(parent, "Metal1", x1, y1, x2, y2)
    count = int((x2 - x1 - 0.14 - 0.16) / 0.36) + 1
    start = (x1 + x2) / 2 - (count - 1) * 0.18
    for index in range(count):
        x = round((start + index * 0.36) / 0.005) * 0.005
        drawing.box(parent, "Cont", x - 0.08, (y1 + y2) / 2 - 0.08, x + 0.08, (y1 + y2) / 2 + 0.08)


def draw_ref_buffer(drawing):
    top = drawing.cell("ref_buffer")
    box, via = drawing.box, drawing.via

    # set the rows, um
    vss_rail = (0.0, 0.9)
    n_bottom = 1.3
    track = (3.94, 4.2)
    p_top = 7.34
    vdd_line = 8.34
    vdd_rail = (7.9, vdd_line + 0.22)
    row_vss = vdd_line + 3.78
    track_y = sum(track) / 2

    # set the columns, um
    x0 = 3.0
    gap = 1.0
    strap_x = 1.9

    # place the timing inverter, column 0
    n6 = mos(drawing, top, "nmos", "0.5u", "0.5u", 1, x0, bottom=n_bottom)
    p6 = mos(drawing, top, "pmos", "1u", "0.5u", 1, x0, top=p_top)

    # place the crystal pull-down and pulsed pull-up, column 1
    x1 = n6.active.right + gap
    n1 = mos(drawing, top, "nmos", "6u", "0.13u", 4, x1, bottom=n_bottom)
    p1 = mos(drawing, top, "pmos", "6u", "0.13u", 4, x1, top=p_top)

    # place the hold latch with its drains lined up, column 2
    x2 = n1.active.right + gap
    p2 = mos(drawing, top, "pmos", "0.15u", "1u", 1, x2, top=p_top)
    n2 = mos(drawing, top, "nmos", "0.6u", "0.13u", 1, p2.drains[0].left - 0.58, bottom=n_bottom)

    # place the first driver, column 3
    x3 = x2 + p2.active.width() + gap
    n3 = mos(drawing, top, "nmos", "2u", "0.13u", 2, x3, bottom=n_bottom)
    p3 = mos(drawing, top, "pmos", "12u", "0.13u", 6, x3, top=p_top)

    # place the edge drivers
    # N4 sits under P4 and the start of P5, and N5 follows it, so the two widest
    # devices share the width of the cell.
    x4 = p3.active.right + gap
    n4 = mos(drawing, top, "nmos", "36u", "0.13u", 18, x4, bottom=n_bottom)
    p4 = mos(drawing, top, "pmos", "5u", "0.13u", 2, x4, top=p_top)
    x5p = x4 + p4.active.width() + gap
    p5 = mos(drawing, top, "pmos", "80u", "0.13u", 32, x5p, top=p_top)
    x5n = x4 + n4.active.width() + gap
    n5 = mos(drawing, top, "nmos", "8u", "0.13u", 4, x5n, bottom=n_bottom)
    right = p5.active.right

    nmos = [n6, n1, n2, n3, n4, n5]
    pmos = [p6, p1, p2, p3, p4, p5]

    # draw the rails and the substrate tie
    box(top, "Metal1", strap_x - 0.3, vss_rail[0], right + 0.5, vss_rail[1])
    box(top, "Metal1", strap_x + 0.5, vdd_rail[0], right + 0.5, vdd_rail[1])
    drawing.device(top, "ptap1", {"w": f"{right + 0.2 - x0 + 0.5:.2f}u", "l": "0.78u"}, x0 - 0.5, 0.06)
    for fingers in nmos:
        to_rail(drawing, top, fingers, vss_rail[1] - 0.1)
    for fingers in pmos:
        to_rail(drawing, top, fingers, vdd_rail[0] + 0.1)
    well_bottom = min(fingers.active.bottom for fingers in pmos) - 0.31
    box(top, "NWell", x0 - 0.5, well_bottom, right + 0.5, vdd_rail[1] + 0.3)

    # join the xg gates of column 0 and N1
    strap_0 = x0 - 0.32
    gate_bar(drawing, top, n6, "top", left=strap_0 - 0.13)
    gate_bar(drawing, top, p6, "bottom", left=strap_0 - 0.13)
    gate_bar(drawing, top, n1, "top", left=strap_0 - 0.13)
    strap(drawing, top, "Metal1", strap_0, n6.active.top + 0.2, p6.active.bottom - 0.2)

    # join the gates of P1 and columns 2 to 4
    pg_y = gate_bar(drawing, top, p1, "bottom")
    strap_2, strap_3, strap_4 = x2 - 0.32, x3 - 0.32, x4 - 0.32
    gate_bar(drawing, top, n2, "top", left=strap_2 - 0.13)
    gate_bar(drawing, top, p2, "bottom", left=strap_2 - 0.13)
    strap(drawing, top, "Metal1", strap_2, n2.active.top + 0.2, p2.active.bottom - 0.2)
    gate_bar(drawing, top, n3, "top", left=strap_3 - 0.13)
    gate_bar(drawing, top, p3, "bottom", left=strap_3 - 0.13)
    strap(drawing, top, "Metal1", strap_3, n3.active.top + 0.2, p3.active.bottom - 0.2)
    gate_bar(drawing, top, n4, "top", left=strap_4 - 0.13)
    gate_bar(drawing, top, p4, "bottom", left=strap_4 - 0.13)
    strap(drawing, top, "Metal1", strap_4, n4.active.top + 0.2, p4.active.bottom - 0.2)

    # drop xd onto the gates of N5 and P5
    drop_p, drop_n = x5p - 0.32, x5n - 0.32
    gate_bar(drawing, top, p5, "bottom", left=drop_p - 0.13)
    gate_bar(drawing, top, n5, "top", left=drop_n - 0.13)
    strap(drawing, top, "Metal1", drop_p, track[0], p5.active.bottom - 0.2)
    strap(drawing, top, "Metal1", drop_n, n5.active.top + 0.2, track[1])

    # join the drains: xi, x, xb, xd, ref
    def n_via_y(fingers):
        return max(fingers.active.top - 0.3, fingers.active.center().y)

    def p_via_y(fingers):
        return min(fingers.active.bottom + 0.3, fingers.active.center().y)

    xi_x = n6.drains[0].center().x
    drain_bar(drawing, top, n6.drains, n_via_y(n6))
    drain_bar(drawing, top, p6.drains, p_via_y(p6))
    x_x = n2.drains[0].center().x
    drain_bar(drawing, top, n1.drains, n_via_y(n1), right=x_x + 0.15)
    drain_bar(drawing, top, n2.drains, n_via_y(n2))
    drain_bar(drawing, top, p1.drains, p_via_y(p1), right=x_x + 0.15)
    drain_bar(drawing, top, p2.drains, p_via_y(p2))
    strap(drawing, top, "Metal2", x_x, n_via_y(n2) - 0.15, p_via_y(p2) + 0.15, 0.3)
    xb_x = n3.drains[0].center().x
    drain_bar(drawing, top, n3.drains, n_via_y(n3))
    drain_bar(drawing, top, p3.drains, p_via_y(p3))
    strap(drawing, top, "Metal2", xb_x, n_via_y(n3) - 0.15, p_via_y(p3) + 0.15, 0.3)
    xd_x = n4.drains[0].center().x
    drain_bar(drawing, top, n4.drains, n_via_y(n4))
    drain_bar(drawing, top, p4.drains, p_via_y(p4))
    strap(drawing, top, "Metal2", xd_x, n_via_y(n4) - 0.15, p_via_y(p4) + 0.15, 0.3)
    drain_bar(drawing, top, n5.drains, n_via_y(n5))
    drain_bar(drawing, top, p5.drains, p_via_y(p5), right=right + 1.0, width=0.4)
    ref_left, ref_right = n5.drains[0].center().x - 0.15, n5.drains[-1].center().x + 0.15
    box(top, "Metal2", ref_left, n_via_y(n5) - 0.15, ref_right, p_via_y(p5) + 0.2)

    # link each stage to the next on the track
    via(top, "Metal1", "Metal2", x_x, track_y)
    box(top, "Metal1", x_x - 0.145, track[0], strap_3 + 0.13, track[1])
    via(top, "Metal1", "Metal2", xb_x, track_y)
    box(top, "Metal1", xb_x - 0.145, track[0], strap_4 + 0.13, track[1])
    via(top, "Metal1", "Metal2", drop_p, track_y)
    via(top, "Metal1", "Metal2", drop_n, track_y)
    box(top, "Metal2", xd_x - 0.15, track_y - 0.15, drop_n + 0.145, track_y + 0.15)

    # take xb back to the latch on Metal3
    latch_y = 4.75
    via(top, "Metal2", "Metal3", xb_x, latch_y)
    stack(drawing, top, "Metal1", "Metal3", strap_2, latch_y)
    box(top, "Metal3", strap_2 - 0.15, latch_y - 0.15, xb_x + 0.15, latch_y + 0.15)

    # bring ref out at the right edge, toward the sampler
    edge = right + 1.0
    box(top, "Metal2", edge - 1.0, p_via_y(p5) - 0.2, edge, p_via_y(p5) + 1.4)
    drawing.label(top, "Metal2", "ref", edge - 0.5, p_via_y(p5) + 0.6)

    # place the timing cells upside down, on the vdd rail
    row = []
    x = x0
    for name in ("sg13g2_dlygate4sd3_1", "sg13g2_dlygate4sd3_1", "sg13g2_dlygate4sd2_1", "sg13g2_nand2b_1"):
        instance = drawing.standard_cell(top, name, x, row_vss, mirror=True)
        row.append(x)
        x += instance.cell.dbbox().width() - 0.48
    row_right = x

    # Pin places below are the kit cells' own, read from their GDS.
    def pin(index, px, py):
        return round((row[index] + px) / 0.005) * 0.005, round((row_vss - py) / 0.005) * 0.005

    # join the cells' vss rail to the bottom rail down the left side
    box(top, "Metal1", strap_x - 0.3, row_vss - 0.22, x0, row_vss + 0.22)
    box(top, "Metal1", strap_x - 0.3, vss_rail[0], strap_x + 0.3, row_vss + 0.22)

    # route xi to the first delay
    a_x, a_y = pin(0, 0.6, 1.745)
    via(top, "Metal1", "Metal2", a_x, a_y)
    box(top, "Metal2", a_x - 0.145, a_y - 0.1, xi_x + 0.15, a_y + 0.1)
    strap(drawing, top, "Metal2", xi_x, n_via_y(n6) - 0.15, a_y + 0.1, 0.3)

    # route d0, d1 and d2 between the cells
    def link(source, targets, level):
        sx, sy = source
        level = round(level / 0.005) * 0.005
        via(top, "Metal1", "Metal2", sx, sy)
        points = [source] + targets
        strap(drawing, top, "Metal2", sx, min(sy, level) - 0.1, max(sy, level) + 0.1, 0.2)
        box(top, "Metal2", min(p[0] for p in points) - 0.1, level - 0.1, max(p[0] for p in points) + 0.1, level + 0.1)
        for tx, ty in targets:
            via(top, "Metal1", "Metal2", tx, ty)
            strap(drawing, top, "Metal2", tx, min(ty, level) - 0.1, max(ty, level) + 0.1, 0.2)

    link(pin(0, 3.8375, 2.6), [pin(1, 0.6, 1.745)], row_vss - 1.745)
    link(pin(1, 3.8375, 2.6), [pin(2, 0.52, 1.685), pin(3, 1.0225, 1.6825)], row_vss - 1.0)
    link(pin(2, 3.5575, 2.35), [pin(3, 0.4475, 1.6825)], row_vss - 1.6825)

    # route pg from the nand down to P1 on Metal3
    y_x, y_y = pin(3, 1.9525, 0.9625)
    pg_level = row_vss - 0.55
    pg_x = p1.gates[0].center().x
    stack(drawing, top, "Metal1", "Metal3", y_x, y_y)
    stack(drawing, top, "Metal1", "Metal3", pg_x, pg_y)
    strap(drawing, top, "Metal3", y_x, y_y - 0.1, pg_level + 0.15, 0.3)
    box(top, "Metal3", pg_x - 0.15, pg_level - 0.15, y_x + 0.15, pg_level + 0.15)
    strap(drawing, top, "Metal3", pg_x, pg_y - 0.1, pg_level + 0.15, 0.3)

    # Tie the well with plain shapes beside the timing cells. The kit's ntap1 brings
    # its own NWell and nBuLay, which left notches against the cells' well.
    tap(drawing, top, row_right + 0.6, vdd_rail[0] + 0.1, right, vdd_rail[1] - 0.1)

    # place the input MIM above the timing cells and the rhigh down the left side
    cap_y = row_vss + 1.5
    drawing.device(top, "cmim", {"w": "26u", "l": "26u"}, x0, cap_y)
    resistor_x = 0.5
    drawing.device(top, "rhigh", {"w": "0.5u", "l": "40u"}, resistor_x, 0.61)
    head = resistor_x + 0.25, 0.61 + 40.28
    stack(drawing, top, "Metal1", "Metal5", *head)
    box(top, "Metal5", head[0] - 0.2, head[1] - 1.0, x0, head[1] + 0.2)
    drawing.label(top, "Metal1", "vb_xo", resistor_x + 0.25, 0.61 - 0.28)

    # route xg from the MIM's bottom plate down to column 0
    stack(drawing, top, "Metal3", "Metal5", strap_0, cap_y - 0.35)
    stack(drawing, top, "Metal1", "Metal3", strap_0, track_y)
    strap(drawing, top, "Metal3", strap_0, track_y - 0.1, cap_y - 0.25, 0.3)

    # label the ports
    drawing.label(top, "TopMetal1", "xo", x0 + 13, cap_y + 13)
    drawing.label(top, "Metal1", "vdd", right, sum(vdd_rail) / 2)
    drawing.label(top, "Metal1", "vss", right, sum(vss_rail) / 2)
    return drawing.write(top)


# one function a block, each writing its own GDS
BLOCKS = [draw_ref_buffer]


def main():
    drawing = Drawing()
    for block in BLOCKS:
        block(drawing)


if __name__ == "__main__":
    main()
