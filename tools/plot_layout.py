import sys

import klayout.db as db
import klayout.lay as lay

# Fill, text and pin layers are left out, so the picture shows devices and wiring only.
HIDDEN_PURPOSES = {22, 23, 25, 2}


def main(gds, lyp, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    layout = view.active_cellview().layout()
    iterator = view.begin_layers()
    while not iterator.at_end():
        props = iterator.current()
        info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        if info is None or info.datatype in HIDDEN_PURPOSES:
            props.visible = False
        view.set_layer_properties(iterator, props)
        iterator.next()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_layout.py CELL.gds LAYERS.lyp OUT.png")
    main(*sys.argv[1:])
