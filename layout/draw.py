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


def main():
    drawing = Drawing()
    del drawing
    raise SystemExit("no block is drawn yet")


if __name__ == "__main__":
    main()
