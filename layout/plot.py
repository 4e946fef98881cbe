"""Plot of the drawn blocks, doc/figures/layout.png, from the GDS that layout/draw.py writes"""
import os
import sys
import tempfile

import klayout.lay as lay
import matplotlib
matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                                "tech", "sg13g2.lyp")
GDS = os.path.join(ROOT, "build", "gds")
OUTPUT = os.path.join(ROOT, "doc", "figures", "layout.png")
CELLS = ("sampler", "ref_buffer")
PIXELS = 420


def render(cell, path):
    """One cell, all levels shown, in the kit's layer colours on white"""
    gds = os.path.join(GDS, cell + ".gds")
    if not os.path.isfile(gds):
        raise FileNotFoundError(f"{gds} is missing; run make layout first")
    if not os.path.isfile(LAYER_PROPERTIES):
        raise FileNotFoundError(f"{LAYER_PROPERTIES} is missing")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("no-stipple", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(path, PIXELS, max(1, int(PIXELS * box.height() / box.width())))
    return box


def main():
    figure, axes = plt.subplots(1, len(CELLS), figsize=(6.4, 3.8))
    with tempfile.TemporaryDirectory() as folder:
        for axis, cell in zip(axes, CELLS):
            path = os.path.join(folder, cell + ".png")
            box = render(cell, path)
            axis.imshow(mpimg.imread(path), extent=(box.left, box.right, box.bottom, box.top))
            axis.set_title(f"{cell}, {box.width():.1f} x {box.height():.1f} um", fontsize=9)
            axis.set_xlabel("x (um)", fontsize=8)
            axis.tick_params(labelsize=7)
    axes[0].set_ylabel("y (um)", fontsize=8)
    figure.text(0.01, 0.01, "Drawn layout from layout/draw.py (build/gds), kit layer colours. "
                "Made by layout/plot.py.", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(OUTPUT, dpi=90)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    try:
        main()
    except (FileNotFoundError, RuntimeError) as error:
        print(f"layout plot failed: {error}", file=sys.stderr)
        sys.exit(1)
