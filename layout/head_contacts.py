"""Fails on any res_high_po head that touches no licon.

Magic takes poly under the RPM implant outside the resistor marker as a
contact, so a head drawn with no licon extracts as connected and passes DRC
and LVS, while on silicon that unit is open."""

import sys

import klayout.db as db

POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)


def bare_heads(path):
    layout = db.Layout()
    layout.read(path)
    found = []
    if not layout.top_cells():
        raise SystemExit(f"head_contacts: {path} holds no cell")
    for top in layout.top_cells():
        def region(layer):
            index = layout.find_layer(*layer)
            if index is None:
                return db.Region()
            return db.Region(top.begin_shapes_rec(index)).merged()

        markers = region(POLYRES)
        bodies = region(POLY).interacting(markers)
        heads = bodies - markers
        contacts = region(LICON)
        for head in heads.each():
            if db.Region(head).interacting(contacts).is_empty():
                box = head.bbox()
                found.append((top.name, box.center().x * layout.dbu, box.center().y * layout.dbu))
        print(f"{top.name}: {heads.count()} res_high_po heads of {markers.count()} strips read")
    return found


def main(paths):
    if not paths:
        raise SystemExit("head_contacts: no layout given")
    failed = False
    for path in paths:
        found = bare_heads(path)
        for name, x, y in found:
            print(f"{name}: res_high_po head at ({x:.3f}, {y:.3f}) um touches no licon")
        failed = failed or bool(found)
    if failed:
        raise SystemExit("head_contacts: bare heads found")


if __name__ == "__main__":
    main(sys.argv[1:])
