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

# Sampler
# The cell is symmetric about a vertical axis through both tank couplings, with
# the sampler on the left and its dummy on the right, and about a horizontal
# axis between tank_p (top) and tank_n (bottom). Each switch with its hold and
# gate wire is one quarter drawn through a mirror, so the two sides load the
# tank through the same wires.
SWITCH_ROW = 4.0
COUPLING_ROW = 7.4
RAIL_VSS = 10.9
RAIL_VDD = 11.9
BIAS_TOP = -21.0
MIRRORS = {
    ("sampler", "p"): db.DCplxTrans(1, 0, False, 0, 0),
    ("sampler", "n"): db.DCplxTrans(1, 0, True, 0, 0),
    ("dummy", "p"): db.DCplxTrans(1, 180, True, 0, 0),
    ("dummy", "n"): db.DCplxTrans(1, 180, False, 0, 0),
}


class Mirrored:
    """Shapes, devices and vias in one cell, drawn through a mirror"""

    def __init__(self, drawing, cell, trans):
        self.drawing, self.cell, self.trans = drawing, cell, trans

    def box(self, layer, x1, y1, x2, y2):
        box = self.trans * db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.drawing.box(self.cell, layer, box.left, box.bottom, box.right, box.top)

    def device(self, pcell, params, x, y, rotation=0):
        instance = self.drawing.device(self.cell, pcell, params, x, y, rotation)
        instance.dcplx_trans = self.trans * instance.dcplx_trans
        return instance

    def via(self, bottom, top, x, y, columns=1, rows=1):
        """Kit via stack, with pads on the metals it passes through for their minimum area"""
        point = self.trans * db.DPoint(x, y)
        metals = ["Metal1", "Metal2", "Metal3", "Metal4"]
        for metal in metals[metals.index(bottom) + 1 if bottom in metals else 0:metals.index(top) if top in metals else 4]:
            self.drawing.box(self.cell, metal, point.x - 0.36, point.y - 0.1, point.x + 0.36, point.y + 0.1)
        return self.drawing.via(self.cell, bottom, top, point.x, point.y, columns, rows)


def sampler_quarter(part, side):
    """Track switch, hold and gate wire, in the top-left quarter's frame"""
    row, left, hold_via, hold = SWITCH_ROW, -3.96, -4.0, -6.985
    copy = hold - 2.66

    # switch with the coupled input on its middle diffusion
    part.device("pmos", {"w": "4u", "l": "0.13u", "ng": 2}, left, row)

    # join the gates under the switch and run the gate wire to the drivers
    part.box("GatPoly", left + 0.34, row - 0.55, left + 0.98, row - 0.16)
    part.via("GatPoly", "Metal1", left + 0.66, row - 0.4)
    part.box("Metal1", left + 0.42, row - 0.52, left + 0.9, row - 0.28)
    part.box("Metal1", left + 0.56, 0, left + 0.76, row - 0.28)

    # take the drain up to the coupling's bottom plate
    part.box("Metal1", left + 0.58, row + 2, left + 0.74, row + 2.75)
    part.via("Metal1", "Metal5", left + 0.66, row + 2.55)
    part.box("Metal5", left + 0.51, row + 2.45, left + 0.81, COUPLING_ROW - 0.5)

    # join the outer diffusions and carry them to the hold
    for strip in (0.15, 1.17):
        part.via("Metal1", "Metal2", left + strip, row + 1, 1, 2)
    part.box("Metal2", hold_via - 0.145, row + 0.9, left + 1.27, row + 1.1)
    part.via("Metal2", "TopMetal1", hold_via, row + 1)

    # hold on a TopMetal1 strip, 1.64 um wide for TM1.a
    # The strip runs on over the dummy's pump input copy, and as far on the
    # sampler's side, where the sample port is, so both hold wires extract alike.
    part.device("cmim", {"w": "1.775u", "l": "1.775u"}, hold, row + 0.11)
    part.box("TopMetal1", copy + 0.065, row + 0.18, hold_via + 0.82, row + 1.82)

    # pump input copy on the dummy
    if side == "dummy":
        part.device("cmim", {"w": "2.06u", "l": "2.06u"}, copy, row)

    # bottom plates to the vss rail
    part.box("Metal5", hold - 0.6, row + 0.7, -RAIL_VSS - 0.3, row + 1.3)
    part.via("Metal3", "Metal5", -RAIL_VSS, row + 1)


def sampler_coupling(part):
    """Tank coupling on the axis and its bias resistor, in the top half's frame"""
    part.device("cmim", {"w": "9.7u", "l": "9.7u"}, -4.85, COUPLING_ROW)

    # bias resistor from the middle of the cell up under the coupling's bottom plate
    part.device("rhigh", {"w": "0.5u", "l": "7.5u"}, -0.25, 0.6)
    part.box("Metal1", -0.95, 8.25, 0.95, 8.51)
    for x in (-0.8, 0.8):
        part.via("Metal1", "Metal5", x, 8.38)


def sampler_side(part):
    """Well, taps, supply straps and rails of the left side, in its own frame"""
    # one well for both switches and the driver's PMOS, tied in the middle
    part.box("NWell", -4.6, -SWITCH_ROW - 2.31, -1.0, SWITCH_ROW + 2.31)
    part.device("ntap1", {"w": "1u", "l": "1u"}, -2.24, -0.5)
    part.via("Metal1", "Metal4", -1.74, 0.3)
    part.box("Metal4", -1.89, 0.15, -1.59, 2.4)
    part.box("Metal4", -RAIL_VDD - 0.3, 2.0, -1.59, 2.4)

    # substrate tie on the vss strap
    part.device("ptap1", {"w": "0.78u", "l": "0.78u"}, -8.6, -2.7)
    part.via("Metal1", "Metal3", -8.21, -2.2)
    part.box("Metal3", -RAIL_VSS - 0.3, -2.4, -5.0, -2.0)

    # vb from the middle of the cell down each side to the decoupling's top plate,
    # clear of the couplings' bottom plates
    part.box("Metal4", -7.35, -1.15, 0, -0.85)
    part.box("Metal4", -7.35, BIAS_TOP - 1.2, -7.05, -0.85)
    part.via("Metal4", "TopMetal1", -7.2, BIAS_TOP - 1.2)
    part.box("TopMetal1", -8.02, BIAS_TOP - 2.02, -3.9, BIAS_TOP - 0.38)

    # rails down to the bias block
    part.box("Metal3", -RAIL_VSS - 0.3, SWITCH_ROW + 1.3, -RAIL_VSS + 0.3, BIAS_TOP - 34.2)
    part.box("Metal4", -RAIL_VDD - 0.3, 2.4, -RAIL_VDD + 0.3, BIAS_TOP - 33.2)
    part.box("Metal5", -RAIL_VSS - 0.3, BIAS_TOP - 6.9, -6.0, BIAS_TOP - 6.3)
    part.via("Metal3", "Metal5", -RAIL_VSS, BIAS_TOP - 6.6)


def mos_strips(part, left, bottom, top, fingers, layer="Metal1"):
    """Vertical Metal1 over each diffusion strip of a device at x = left"""
    for strip in range(fingers + 1):
        part.box(layer, left + 0.07 + 0.51 * strip, bottom, left + 0.23 + 0.51 * strip, top)


def sampler_drivers(drawing, top):
    """Transmission gate to the sampler's gates, inverter to the dummy's"""
    part = Mirrored(drawing, top, db.DCplxTrans())

    # transmission gate, NMOS over PMOS with their strips joined
    left = -7.3
    part.device("nmos", {"w": "3.2u", "l": "0.13u", "ng": 4}, left, 0.6)
    part.device("pmos", {"w": "3.2u", "l": "0.13u", "ng": 4}, left, -1.4)
    part.box("NWell", left + 2.6, -1.71, -4.55, -0.29)
    mos_strips(part, left, -1.4, 1.4, 4)
    for y, sign in ((1.56, 1), (-1.56, -1)):
        part.box("GatPoly", left + 0.34, y, left + 2.0, y + sign * 0.37)
        part.via("GatPoly", "Metal1", left + 1.17, y + sign * 0.22)
        part.box("Metal1", left + 0.87, y + sign * 0.14, left + 1.47, y + sign * 0.3)
    part.via("Metal1", "Metal4", left + 1.17, 1.78)
    part.box("Metal4", left + 1.02, 1.68, left + 1.32, 2.4)
    part.via("Metal1", "Metal3", left + 1.17, -1.78)
    part.box("Metal3", left + 1.02, -2.4, left + 1.32, -1.68)

    # gate_s to the sampler's gate wire, ref through Metal3 across the axis
    for strip in (1, 3):
        part.via("Metal1", "Metal2", left + 0.15 + 0.51 * strip, 0.22)
    part.box("Metal2", left + 0.515, 0.12, -3.155, 0.32)
    part.via("Metal1", "Metal2", -3.3, 0.22)
    for strip in (0, 2, 4):
        part.via("Metal1", "Metal3", left + 0.15 + 0.51 * strip, -0.22)
    part.box("Metal3", left + 0.005, -0.32, 6.6, -0.12)

    # inverter, PMOS over NMOS, gates joined between them and contacted on the right
    left = 5.0
    part.device("pmos", {"w": "1.2u", "l": "0.13u", "ng": 1}, left, 0.9)
    part.device("nmos", {"w": "6u", "l": "0.13u", "ng": 2}, left, -3.1)
    part.box("NWell", 4.4, 0.59, left + 1.12, 2.41)
    part.box("GatPoly", left + 0.34, 0.05, left + 0.47, 0.74)
    part.box("GatPoly", left + 0.34, 0.05, left + 1.6, 0.3)
    part.box("GatPoly", left + 1.3, 0.25, left + 1.6, 0.55)
    part.via("GatPoly", "Metal1", left + 1.45, 0.4)
    part.box("Metal1", left + 1.29, 0.25, left + 1.61, 0.55)
    part.via("Metal1", "Metal3", left + 1.45, 0.4)
    part.box("Metal3", left + 1.3, -0.32, left + 1.6, 0.5)

    # output to the dummy's gate wire
    part.box("Metal1", left + 0.58, -0.1, left + 0.74, 0.9)
    part.via("Metal1", "Metal2", left + 0.66, 0.5)
    part.box("Metal2", 3.155, 0.4, left + 0.805, 0.6)
    part.via("Metal1", "Metal2", 3.3, 0.5)

    # PMOS source to vdd, NMOS sources to vss
    part.box("Metal1", left + 0.07, 2.1, left + 0.23, 2.4)
    part.via("Metal1", "Metal4", left + 0.15, 2.25)
    for strip in (0.15, 1.17):
        part.via("Metal1", "Metal3", left + strip, -2.2)


def sampler_bias(drawing, top):
    """0.78 VDD divider, its decoupling and the vb wire from the middle of the cell"""
    part = Mirrored(drawing, top, db.DCplxTrans())

    # join the bias resistors' inner ends and take vb down the axis
    part.box("Metal1", -0.23, -0.45, 0.23, 0.45)
    part.via("Metal1", "Metal4", 0, 0.3)
    part.box("Metal4", -0.15, 0.45, 0.15, -1.15)

    # decoupling under the tank_n coupling
    part.device("cmim", {"w": "12u", "l": "12u"}, -6.0, BIAS_TOP - 12.6)

    # divider strips, 3 of 11 um from vdd to vb and 9 of 13 um from vb to vss
    pitch, first = 1.4, BIAS_TOP - 16.2
    lengths = [11.0] * 3 + [13.0] * 9
    for index, length in enumerate(lengths):
        part.device("rhigh", {"w": "0.5u", "l": f"{length:g}u"}, -length / 2, first - pitch * index + 0.25, 270)
    for index in range(len(lengths) - 1):
        if index == 2:
            continue
        x = (lengths[index] / 2 + 0.28) * (1 if index % 2 == 0 else -1)
        part.box("Metal1", x - 0.13, first - pitch * (index + 1) - 0.23, x + 0.13, first - pitch * index + 0.23)

    # vb between the strings, on the right
    y = first - pitch * 2
    part.box("Metal1", 5.65, y - 0.23, 6.91, y + 0.23)
    part.box("Metal1", 6.65, y - pitch - 0.23, 6.91, y + 0.23)
    part.via("Metal1", "Metal4", 6.78, y)
    part.box("Metal4", 6.635, y - 0.15, 7.35, y + 0.15)
    part.box("Metal4", 7.05, y - 0.15, 7.35, BIAS_TOP - 1.2)

    # vdd into the first strip, vss out of the last
    part.via("Metal1", "Metal4", -5.78, first)
    part.box("Metal4", -RAIL_VDD - 0.3, first - 0.15, -5.635, first + 0.15)
    y = first - pitch * (len(lengths) - 1)
    part.via("Metal1", "Metal3", -6.78, y)
    part.box("Metal3", -RAIL_VSS - 0.3, y - 0.15, -6.635, y + 0.15)

    # join the rails under the divider
    part.box("Metal4", -RAIL_VDD - 0.3, BIAS_TOP - 33.2, RAIL_VDD + 0.3, BIAS_TOP - 32.6)
    part.box("Metal3", -RAIL_VSS - 0.3, BIAS_TOP - 34.2, RAIL_VSS + 0.3, BIAS_TOP - 33.6)


def draw_sampler(drawing):
    top = drawing.cell("sampler")
    for (side, half), trans in MIRRORS.items():
        sampler_quarter(Mirrored(drawing, top, trans), side)
    for half in ("p", "n"):
        sampler_coupling(Mirrored(drawing, top, MIRRORS["sampler", half]))
    for side in ("sampler", "dummy"):
        sampler_side(Mirrored(drawing, top, MIRRORS[side, "p"]))
    sampler_drivers(drawing, top)
    sampler_bias(drawing, top)

    # ports
    for layer, text, x, y in (("TopMetal1", "tank_p", 0, 12.25), ("TopMetal1", "tank_n", 0, -12.25),
                              ("TopMetal1", "sample_p", -6.1, SWITCH_ROW + 1), ("TopMetal1", "sample_n", -6.1, -SWITCH_ROW - 1),
                              ("Metal3", "ref", 0, -0.22), ("Metal1", "gate_s", -3.3, 1.0), ("Metal1", "gate_d", 3.3, 1.0),
                              ("Metal4", "vdd", -RAIL_VDD, -10), ("Metal3", "vss", -RAIL_VSS, -10)):
        drawing.label(top, layer, text, x, y)
    return drawing.write(top)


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

    # place the bias copy, column A, and the reset comparator, column B
    n7 = mos(drawing, top, "nmos", "4u", "0.13u", 2, x0, bottom=n_bottom)
    p7 = mos(drawing, top, "pmos", "2u", "1u", 1, x0, top=p_top)
    xb = max(n7.active.right, p7.active.right) + gap
    n6 = mos(drawing, top, "nmos", "4u", "0.13u", 2, xb, bottom=n_bottom)
    p6 = mos(drawing, top, "pmos", "2u", "1u", 1, xb, top=p_top)

    # place the crystal pull-down and pulsed pull-up, column 1
    x1 = max(n6.active.right, p6.active.right) + gap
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

    nmos = [n7, n6, n1, n2, n3, n4, n5]
    pmos = [p7, p6, p1, p2, p3, p4, p5]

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

    # take xg to N1 alone
    strap_0 = x1 - 0.32
    gate_bar(drawing, top, n1, "top", left=strap_0 - 0.13)
    strap(drawing, top, "Metal1", strap_0, n1.active.top + 0.2, track[1])

    # gates of columns A and B: vb_xo on N7, xl on N6, nref on both PMOS
    strap_a, strap_b = x0 - 0.32, xb - 0.32
    vb_y = gate_bar(drawing, top, n7, "top", left=strap_a - 0.13)
    xl_y = gate_bar(drawing, top, n6, "top", left=strap_b - 0.13)
    nref_y = gate_bar(drawing, top, p7, "bottom", right=p6.gates[-1].center().x + 0.13)
    gate_bar(drawing, top, p6, "bottom")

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

    nref_x = p7.drains[0].center().x
    drain_bar(drawing, top, n7.drains, n_via_y(n7), right=nref_x + 0.15)
    drain_bar(drawing, top, p7.drains, p_via_y(p7))
    strap(drawing, top, "Metal2", nref_x, n_via_y(n7) - 0.15, p_via_y(p7) + 0.15, 0.3)
    nref_via = nref_x + 0.6
    box(top, "Metal2", nref_x - 0.15, nref_y - 0.15, nref_via + 0.15, p_via_y(p7) + 0.15)
    via(top, "Metal1", "Metal2", nref_via, nref_y)
    xi_x = n6.drains[0].center().x
    drain_bar(drawing, top, n6.drains, n_via_y(n6))
    drain_bar(drawing, top, p6.drains, p_via_y(p6), left=xi_x - 0.15)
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
    for name in ("sg13g2_buf_1", "sg13g2_dlygate4sd2_1", "sg13g2_nand2b_1"):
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

    # route xi to the buffer on Metal3, clear of d1's strap
    a_x, a_y = pin(0, 0.53, 2.1)
    stack(drawing, top, "Metal1", "Metal3", a_x, a_y)
    via(top, "Metal2", "Metal3", xi_x, a_y)
    box(top, "Metal3", a_x - 0.15, a_y - 0.15, xi_x + 0.15, a_y + 0.15)
    strap(drawing, top, "Metal2", xi_x, n_via_y(n6) - 0.15, a_y + 0.15, 0.3)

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

    link(pin(0, 1.45, 2.51), [pin(1, 0.52, 1.685), pin(2, 1.0225, 1.6825)], row_vss - 1.0)
    link(pin(1, 3.5575, 2.35), [pin(2, 0.4475, 1.6825)], row_vss - 1.6825)

    # route pg from the nand down to P1 on Metal3
    y_x, y_y = pin(2, 1.9525, 0.9625)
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

    # place the lag resistor across the row and its MIM over it
    # The resistor's xg end and the MIM's top plate leave on metal outside the
    # MIM's bottom plate, which is vss.
    lag_x, lag_y = row_right + 3.3, row_vss - 1.2
    drawing.device(top, "rppd", {"w": "1u", "l": "12u"}, lag_x, lag_y + 0.5, rotation=270)
    xg_end = lag_x - 0.28, lag_y
    xl_end = lag_x + 12.28, lag_y
    lag_cap_x = lag_x - 0.5
    drawing.device(top, "cmim", {"w": "21.6u", "l": "3.1u"}, lag_cap_x, vdd_line + 0.34)
    plate_right = lag_cap_x + 21.6 + 0.6

    # take the resistor's xg end up to the input MIM's bottom plate
    drop_x = lag_cap_x - 1.2
    box(top, "Metal1", drop_x - 0.2, lag_y - 0.2, xg_end[0] + 0.15, lag_y + 0.2)
    stack(drawing, top, "Metal1", "Metal5", drop_x, lag_y)
    strap(drawing, top, "Metal5", drop_x, lag_y - 0.2, row_vss + 1.2, 0.4)

    # tie the lag MIM's bottom plate to the row's vss rail
    box(top, "Metal1", row_right - 0.5, row_vss - 0.22, plate_right, row_vss + 0.22)
    stack(drawing, top, "Metal1", "Metal5", plate_right - 0.3, row_vss)

    # take xl out past the plate to the top plate, and down to N6's gate on Metal4
    stack(drawing, top, "Metal1", "Metal4", *xl_end)
    riser_x = plate_right + 0.8
    box(top, "Metal4", xl_end[0] - 0.2, lag_y - 0.2, riser_x + 0.2, lag_y + 0.2)
    stack(drawing, top, "Metal4", "TopMetal1", riser_x, lag_y)
    box(top, "TopMetal1", plate_right - 2.0, lag_y - 0.9, riser_x + 0.9, lag_y + 0.9)
    xl_level = vdd_line + 1.05
    strap(drawing, top, "Metal4", xl_end[0], xl_level - 0.2, lag_y + 0.2, 0.4)
    box(top, "Metal4", strap_b - 0.2, xl_level - 0.2, xl_end[0] + 0.2, xl_level + 0.2)
    strap(drawing, top, "Metal4", strap_b, xl_y, xl_level + 0.2, 0.4)
    stack(drawing, top, "Metal1", "Metal4", strap_b, xl_y)


    # place the input MIM above the timing cells and the rhigh down the left side
    cap_y = row_vss + 1.5
    drawing.device(top, "cmim", {"w": "26u", "l": "26u"}, x0, cap_y)
    resistor_x = 0.5
    drawing.device(top, "rhigh", {"w": "0.5u", "l": "40u"}, resistor_x, 0.61)
    head = resistor_x + 0.25, 0.61 + 40.28
    stack(drawing, top, "Metal1", "Metal5", *head)
    box(top, "Metal5", head[0] - 0.2, head[1] - 1.0, x0, head[1] + 0.2)
    drawing.label(top, "Metal1", "vb_xo", resistor_x + 0.25, 0.61 - 0.28)
    foot = resistor_x + 0.25, 0.61 - 0.28
    via(top, "Metal1", "Metal2", *foot)
    box(top, "Metal2", foot[0] - 0.15, foot[1] - 0.15, strap_a + 0.15, foot[1] + 0.15)
    strap(drawing, top, "Metal2", strap_a, foot[1] - 0.15, vb_y + 0.15, 0.3)
    via(top, "Metal1", "Metal2", strap_a, vb_y)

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
BLOCKS = [draw_sampler, draw_ref_buffer]


def main():
    drawing = Drawing()
    for block in BLOCKS:
        block(drawing)


if __name__ == "__main__":
    main()
