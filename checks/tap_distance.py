import sys

import klayout.db as db

import magic_layout
from magic_layout import LayoutError, span, um

# LU.2 and LU.2.1 of sky130, in nm from the centre of a tap contact
LIMIT_NM = 15000
HALF_CONTACT_NM = 85
STEP_NM = 5


# Reach grows from the contacts in grid steps clipped to the well, as Magic's
# dptap_reach does in steps of 0.84 um, so it never crosses n-well. Square
# growth measures each step along the larger axis, as the kit's rule does.
def reach(well, contacts):
    covered = contacts & well
    farthest = covered
    grown = 0
    while True:
        left = well - covered
        if left.is_empty():
            return grown + HALF_CONTACT_NM, farthest
        if grown >= 2 * LIMIT_NM:
            return None, left
        farthest = left
        covered = covered.sized(STEP_NM) & well
        grown += STEP_NM


def check(path, library_paths):
    layout, top = magic_layout.read(path, library_paths)
    deep = magic_layout.region(layout, top, "dnwell")
    nwell = magic_layout.region(layout, top, "nwell")
    contacts = magic_layout.region(layout, top, "psubdiffcont")

    wells = (deep - nwell).merged()
    if wells.is_empty():
        raise LayoutError(f"{top.name} has no isolated p-well inside its deep n-well")

    print(f"tap distance of {top.name}, limit {um(LIMIT_NM)} um from the centre of a p-tap contact")
    worst = 0
    failed = 0
    for polygon in sorted(wells.each(), key=lambda shape: (shape.bbox().bottom, shape.bbox().left)):
        well = db.Region(polygon)
        own = (contacts & well).merged()
        line = f"p-well  {span(polygon.bbox())}  contacts {own.count()}"
        if own.is_empty():
            print(f"{line}  no contacted tap")
            failed += 1
            continue

        distance, farthest = reach(well, own)
        centre = farthest.bbox().center()
        place = f"at ({centre.x * 0.001:.2f}, {centre.y * 0.001:.2f})"
        if distance is None:
            print(f"{line}  worst over {um(2 * LIMIT_NM)} um {place}  out of reach")
            failed += 1
            worst = max(worst, 2 * LIMIT_NM)
            continue
        verdict = "pass" if distance <= LIMIT_NM else "out of reach"
        print(f"{line}  worst {um(distance)} um {place}  {verdict}")
        failed += distance > LIMIT_NM
        worst = max(worst, distance)

    count = wells.count()
    wells_named = f"{count} p-well" + ("s" if count > 1 else "")
    if failed:
        print(f"tap distance FAIL: {failed} of {wells_named} untapped or out of reach, worst {um(worst)} um")
        return 1
    print(f"tap distance pass: {wells_named}, worst {um(worst)} um")
    return 0


def main(arguments):
    if len(arguments) < 1:
        print("tap distance FAIL: usage: tap_distance.py LAYOUT.mag [LIBRARY ...]")
        return 1
    try:
        return check(arguments[0], arguments[1:])
    except LayoutError as error:
        print(f"tap distance FAIL: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
