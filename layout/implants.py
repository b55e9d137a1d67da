"""Checks a drawn cell's implant enclosure: nsd.5a and psd.5a, 0.125 um of nsdm or psdm round every diffusion and tap.

signoff's drc does not report these two rules (the kit's KLayout deck has no such rule, and Magic's rules work on
its own diffusion types, with no implant layer), so `make layout` runs this on the drawn core. N type is diffusion
outside the n-well and tap inside it; P type is the other two. No tap is drawn butting a diffusion, so the butting
exception of rules 5b is not modelled and would be a miss.

    implants.py GDS CELL      prints each miss and exits 1 if there is one, 2 if the GDS can't be read
"""

import sys

import klayout.db as db

ENCLOSURE_UM = 0.125
DIFF, TAP, NWELL, NSDM, PSDM = (65, 20), (65, 44), (64, 20), (93, 44), (94, 20)


def misses(layout, cell):
    """Returns (rule, x_um, y_um) for each edge closer than ENCLOSURE_UM to its implant's edge, or not under it."""
    def region(spec):
        index = layout.find_layer(*spec)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

    diff, tap, nwell, nsdm, psdm = (region(spec) for spec in (DIFF, TAP, NWELL, NSDM, PSDM))
    if diff.is_empty() and tap.is_empty():
        raise ValueError(f"cell {cell.name} has no diffusion or tap on {DIFF} or {TAP}")
    n_type = (diff - nwell) + (tap & nwell)
    p_type = (diff & nwell) + (tap - nwell)
    distance = int(round(ENCLOSURE_UM / layout.dbu))
    found = []
    for rule, devices, implant in (("nsd.5a", n_type, nsdm), ("psd.5a", p_type, psdm)):
        for pair in implant.enclosing_check(devices, distance).each():
            centre = pair.second.bbox().center()
            found.append((rule, centre.x * layout.dbu, centre.y * layout.dbu))
        for polygon in (devices - implant).each():
            centre = polygon.bbox().center()
            found.append((rule, centre.x * layout.dbu, centre.y * layout.dbu))
    return sorted(found)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    layout = db.Layout()
    try:
        layout.read(argv[1])
    except RuntimeError as error:
        print(f"implants: can't read {argv[1]}: {error}", file=sys.stderr)
        return 2
    cell = layout.cell(argv[2])
    if cell is None:
        print(f"implants: {argv[1]} has no cell {argv[2]}", file=sys.stderr)
        return 2
    try:
        found = misses(layout, cell)
    except ValueError as error:
        print(f"implants: {error}", file=sys.stderr)
        return 2
    for rule, x, y in found:
        print(f"{rule} at ({x:.3f}, {y:.3f}): implant encloses the diffusion by less than {ENCLOSURE_UM} um")
    print(f"implant enclosure of {argv[2]}: {len(found)} misses")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
