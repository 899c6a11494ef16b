# Layout picture
#
# Run with the Python that has KLayout's module, for example
# $PYTHON_EXE layout/plot.py build/layout/comparator.gds doc/plots/comparator_layout.png

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds PICTURE.png")
    layout_path, picture_path = sys.argv[1:]
    if not os.path.isfile(layout_path):
        sys.exit(f"plot: no layout at {layout_path}")
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

    # Load and draw every level flat
    print(f"plot: reading {layout_path}")
    view = lay.LayoutView()
    view.load_layout(layout_path, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # Write a small picture
    print(f"plot: writing {picture_path}")
    os.makedirs(os.path.dirname(picture_path) or ".", exist_ok=True)
    view.save_image(picture_path, 1200, 260)


if __name__ == "__main__":
    main()
