"""Layout picture of the drawn core."""
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: layout_png.py CORE.gds LAYER_PROPERTIES.lyp OUT.png")
    gds, properties, png = sys.argv[1:]

    # Load the layout with the kit's layer colours
    print(f"layout_png: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # Save a small picture for the documentation
    view.save_image(png, 1000, 900)
    print(f"layout_png: wrote {png}")


if __name__ == "__main__":
    main()
