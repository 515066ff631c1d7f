import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import tech

WIDTH_PX = 800
# fill shapes hide the drawing at this scale, and the boundary's fill border would only add white
HIDDEN_DATATYPES = (22,)
BOUNDARY = (189, 0)


class PictureError(RuntimeError):
    pass


def render(gds, png, width=WIDTH_PX, top=None):
    """A PNG of a GDS's top cell, every level of the hierarchy shown, with the kit's layer properties."""
    import klayout.lay as lay

    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise PictureError(f"no layout {gds}")
    lyp = tech.klayout_tech() / "tech" / "sg13g2.lyp"
    if not lyp.is_file():
        raise tech.KitError(f"the kit's layer properties are missing: {lyp}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PictureError(f"{gds} can't be read: {str(error).splitlines()[0]}") from None
    tops = [cell for cell in layout.top_cells() if top is None or cell.name == top]
    if len(tops) != 1:
        raise PictureError(f"{gds} has {len(tops)} top cells{' named ' + top if top else ''}, not one")
    box = db.DBox()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype in HIDDEN_DATATYPES or (info.layer, info.datatype) == BOUNDARY:
            continue
        box += tops[0].dbbox_per_layer(index)
    if box.empty():
        raise PictureError(f"{gds}: {tops[0].name} is empty")

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(lyp))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    for node in view.each_layer():
        if node.source_datatype in HIDDEN_DATATYPES:
            node.visible = False
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    height = max(1, round(width * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    if not png.is_file():
        raise PictureError(f"KLayout wrote no picture {png}")
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m opaltank.picture",
                                     description="Render a GDS with the kit's layer properties.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=WIDTH_PX)
    parser.add_argument("--top")
    args = parser.parse_args(argv)
    try:
        path = render(args.gds, args.png, args.width, args.top)
    except (PictureError, tech.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"rendered {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
