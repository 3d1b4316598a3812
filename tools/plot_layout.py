#!/usr/bin/env python3
"""Fine core layout plot.

Renders build/gds/fine_core.gds (made by `make layout`) to doc/plots/fine_core_layout.png,
with every layer and the full hierarchy shown. Run it with the Python that has the
klayout module ($PYTHON_EXE):

    $PYTHON_EXE tools/plot_layout.py [GDS] [PNG]
"""

import sys

import klayout.lay as lay


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/fine_core.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/fine_core_layout.png"

    # load and show every level
    print(f"plot_layout: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()

    # write a small image in the layout's own proportions
    box = view.active_cellview().layout().top_cell().dbbox()
    height = 1000
    width = max(200, int(height * box.width() / box.height()))
    view.save_image(png, width, height)
    print(f"plot_layout: wrote {png}")


if __name__ == "__main__":
    main()
