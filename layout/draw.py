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


def main():
    drawing = Drawing()
    draw_sampler(drawing)


if __name__ == "__main__":
    main()
