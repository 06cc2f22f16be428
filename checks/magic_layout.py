import os

import klayout.db as db

# Magic's sky130A lambda. KLayout applies the file's magscale itself, so a
# lambda of 0.005 would read a magscale 1 2 layout at half its size.
LAMBDA_UM = 0.01
TECH = "sky130A"


class LayoutError(Exception):
    pass


def header_lines(path):
    with open(path, errors="replace") as handle:
        lines = []
        for line in handle:
            if line.startswith("<<"):
                break
            lines.append(line.split())
    return lines


def read(path, library_paths):
    if not os.path.isfile(path):
        raise LayoutError(f"{path} is missing")

    # header
    lines = header_lines(path)
    if not lines or lines[0] != ["magic"]:
        raise LayoutError(f"{path} is not a Magic layout")
    if ["tech", TECH] not in lines:
        raise LayoutError(f"{path} is not a {TECH} layout")

    options = db.LoadLayoutOptions()
    options.mag_lambda = LAMBDA_UM
    options.mag_library_paths = list(library_paths)
    layout = db.Layout()
    try:
        layout.read(path, options)
    except Exception as error:
        raise LayoutError(f"cannot read {path}: {error}")

    # KLayout only warns about a subcell that it cannot find and goes on
    missing = sorted(cell.name for cell in layout.each_cell() if cell.is_ghost_cell())
    if missing:
        raise LayoutError(f"{path}: subcells not found: {' '.join(missing)}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells")
    return layout, tops[0]


def region(layout, top, name, required=True):
    index = layout.find_layer(db.LayerInfo(name))
    shapes = db.Region()
    if index is not None:
        shapes = db.Region(top.begin_shapes_rec(index))
        shapes.merge()
    if required and shapes.is_empty():
        raise LayoutError(f"{top.name} has no {name}")
    return shapes


def regions(layout, top, names):
    shapes = db.Region()
    for name in names:
        shapes += region(layout, top, name, required=False)
    return shapes.merged()


def um(value):
    return f"{value * 0.001:.3f}"


def span(box):
    return f"x {um(box.left)} to {um(box.right)}  y {um(box.bottom)} to {um(box.top)}"


def hull(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def holes(polygon):
    inside = db.Region()
    for number in range(polygon.holes()):
        inside.insert(db.Polygon(list(polygon.each_point_hole(number))))
    return inside.merged()
