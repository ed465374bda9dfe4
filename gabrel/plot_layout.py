import argparse
import io
import sys
from pathlib import Path

import klayout.db as db

# SKY130 drawing layers, bottom first, as (name, GDS layer, datatype, colour)
LAYERS = [("nwell", 64, 20, "#a0a0a0"), ("diff", 65, 20, "#2ca02c"), ("poly", 66, 20, "#d62728"),
          ("li", 67, 20, "#9467bd"), ("met1", 68, 20, "#1f77b4"), ("met2", 69, 20, "#ff7f0e"),
          ("met3", 70, 20, "#17becf"), ("capm", 89, 44, "#8c564b"), ("met4", 71, 20, "#e377c2")]
WIDTH_INCHES = 9
DPI = 100
COLOURS = 64


class LayoutError(Exception):
    pass


def top_cell(path, name=None):
    """The layout and its top cell (the one named, or the only one); a missing, empty or ambiguous file fails."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a layout KLayout reads: {error}") from None
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise LayoutError(f"{path} has {len(tops)} top cells ({names}): name one with --cell")
        cell = tops[0]
    if cell.dbbox().empty():
        raise LayoutError(f"{path}: the cell {cell.name} holds no shape")
    return layout, cell


def layer_polygons(layout, cell):
    """Each drawn layer's merged shapes, flattened through the hierarchy, as point lists in um."""
    found = []
    for name, number, datatype, colour in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        polygons = [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.resolved_holes().each_point_hull()]
                    for polygon in region.each()]
        if polygons:
            found.append((name, colour, polygons))
    return found


def render(layout, cell, output):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.collections import PolyCollection
    from PIL import Image

    box = cell.dbbox()
    height = min(max(WIDTH_INCHES * box.height() / box.width() * 0.85 + 0.8, 3.0), 12.0)
    figure, axes = pyplot.subplots(figsize=(WIDTH_INCHES, height), dpi=DPI)
    for name, colour, polygons in layer_polygons(layout, cell):
        axes.add_collection(PolyCollection(polygons, facecolor=colour, edgecolor=colour, alpha=0.35, linewidth=0.4,
                                           label=name))
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (µm)")
    axes.set_ylabel("y (µm)")
    axes.set_title(f"{cell.name}, {box.width():.2f} × {box.height():.2f} µm", fontsize=9)
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8, frameon=False)
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    pyplot.close(figure)

    # a palette of 64 colours keeps a dense layout's picture small
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=COLOURS).save(output, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="picture of a GDS layout's drawn layers, and its size")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="the cell to draw, where the file has several top cells")
    args = parser.parse_args(argv)
    try:
        layout, cell = top_cell(args.gds, args.cell)
    except LayoutError as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 1
    output = Path(args.png)
    output.parent.mkdir(parents=True, exist_ok=True)
    render(layout, cell, output)
    box = cell.dbbox()
    print(f"area_um2 = {box.width() * box.height():.2f}")
    print(f"width_um = {box.width():.3f}")
    print(f"height_um = {box.height():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
