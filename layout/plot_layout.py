# Layout picture of qvco_core

import os
import sys
import klayout.lay as lay

# Drawn layers back to front, with fill colour and dither pattern
STYLE = [
    ((64, 20), 0xb0b0b0, 5, "nwell"),
    ((65, 20), 0x00cc66, 0, "diff"),
    ((65, 44), 0x33aa33, 0, "tap"),
    ((66, 20), 0xd02020, 0, "poly"),
    ((86, 20), 0xffcc00, 9, "rpm"),
    ((67, 20), 0x9966ff, 5, "li"),
    ((68, 20), 0x3366ff, 5, "met1"),
    ((69, 20), 0xff66cc, 5, "met2"),
    ((70, 20), 0x00bbbb, 5, "met3"),
    ((89, 44), 0x996633, 9, "capm"),
    ((71, 20), 0x666666, 5, "met4"),
]


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build", "layout", "qvco_core.gds")
    png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(root, "doc", "layout_qvco_core.png")
    if not os.path.exists(gds):
        sys.exit(f"plot_layout: {gds} is missing, run make layout first")

    # Load and show every level of the hierarchy
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, dither, name in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # Write a small PNG
    view.save_image(png, 1200, 620)
    size = os.path.getsize(png)
    print(f"plot_layout: {png} written, {size // 1024} kB")
    if size > 200 * 1024:
        sys.exit("plot_layout: the picture is over 200 kB")


if __name__ == "__main__":
    main()
