import sys

import klayout.db as db

import magic_layout
from magic_layout import LayoutError, holes, hull, span

DEVICES = ("nmos", "pmos", "nmoslvt", "pmoslvt", "pmoshvt", "mvnmos", "mvpmos",
           "ndiff", "pdiff", "ndiffc", "pdiffc", "mvndiff", "mvpdiff", "mvndiffc", "mvpdiffc")


def inside(part, whole):
    return (part - whole).is_empty()


def ring_around(shapes, enclosed):
    for polygon in shapes.each():
        if inside(enclosed, holes(polygon)):
            return polygon
    return None


def tap_ring(layout, top, name, tap, contact, enclosed, within=None, avoid=None):
    # Magic draws a contact in place of the tap under it
    contacts = magic_layout.region(layout, top, contact)
    diffusion = (magic_layout.region(layout, top, tap) + contacts).merged()
    ring = ring_around(diffusion, enclosed)
    if ring is None:
        return f"{name}  missing or open", False
    shape = db.Region(ring)
    if within is not None and not inside(shape, within):
        return f"{name}  {span(ring.bbox())}  leaves the n-well ring", False
    if avoid is not None and not (shape & avoid).is_empty():
        return f"{name}  {span(ring.bbox())}  overlaps the n-well or the deep n-well", False
    contact_ring = ring_around(contacts & shape, enclosed)
    if contact_ring is None:
        return f"{name}  {span(ring.bbox())}  contacts missing or open", False
    return f"{name}  {span(ring.bbox())}  closed and contacted all round  pass", True


def check(path, library_paths):
    layout, top = magic_layout.read(path, library_paths)
    deep = magic_layout.region(layout, top, "dnwell")
    nwell = magic_layout.region(layout, top, "nwell")
    pwell = magic_layout.region(layout, top, "pwell")
    devices = magic_layout.regions(layout, top, DEVICES)

    print(f"guard ring of {top.name}")
    passed = True

    # core in one deep n-well
    if deep.count() != 1:
        raise LayoutError(f"{top.name} has its deep n-well in {deep.count()} pieces")
    core = (pwell + devices).merged()
    outside = core - deep
    if outside.is_empty():
        print(f"core  {span(core.bbox())}  inside the deep n-well  {span(deep.bbox())}  pass")
    else:
        print(f"core  {span(core.bbox())}  outside the deep n-well at {span(outside.bbox())}")
        passed = False

    # n-well ring over the edge of the deep n-well
    ring = None
    for polygon in nwell.each():
        if inside(deep, hull(polygon)) and inside(holes(polygon), deep):
            ring = polygon
            break
    if ring is None:
        print("n-well ring  not closed over the edge of the deep n-well")
        passed = False
        band = nwell
        outer = hull(next(deep.each()))
    else:
        print(f"n-well ring  {span(ring.bbox())}  closed over the edge of the deep n-well  pass")
        band = db.Region(ring)
        outer = hull(ring)

    # n-tap ring on the n-well ring, substrate ring outside it
    line, ok = tap_ring(layout, top, "n-tap ring", "nsubdiff", "nsubdiffcont", core, within=band)
    print(line)
    passed &= ok
    line, ok = tap_ring(layout, top, "substrate p-tap ring", "psubdiff", "psubdiffcont", outer,
                        avoid=(nwell + deep).merged())
    print(line)
    passed &= ok

    if not passed:
        print("guard ring FAIL")
        return 1
    print("guard ring pass")
    return 0


def main(arguments):
    if len(arguments) < 1:
        print("guard ring FAIL: usage: guard_ring.py LAYOUT.mag [LIBRARY ...]")
        return 1
    try:
        return check(arguments[0], arguments[1:])
    except LayoutError as error:
        print(f"guard ring FAIL: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
