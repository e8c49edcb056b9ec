import json
import sys

import klayout.db as db

# Rules on NPC outside areaid:core that the kit's KLayout deck leaves out, in um. NPC kept
# 0.09 um from all diffusion also keeps it from the contacts on diffusion (licon.4).
ENCLOSURE = 0.1
WIDTH = 0.27
SPACE = 0.27
DIFFUSION_SPACE = 0.09


def violations(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()

    def region(layer, datatype):
        return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()

    def units(um):
        return round(um / layout.dbu)

    poly, licon, npc = region(66, 20), region(66, 44), region(95, 20)
    diffusion = (region(65, 20) + region(65, 44)).merged()
    gate_contacts = licon.interacting(poly).not_interacting(diffusion)
    return {
        "licon.15 NPC enclosure of a poly contact 0.1 um":
            npc.enclosing_check(gate_contacts, units(ENCLOSURE), False, db.Metrics.Euclidian).count()
            + (gate_contacts - npc).count(),
        "npc.1 NPC width 0.27 um": npc.width_check(units(WIDTH)).count(),
        "npc.2 NPC space 0.27 um": npc.space_check(units(SPACE)).count(),
        "licon.4 NPC to diffusion 0.09 um":
            npc.separation_check(diffusion, units(DIFFUSION_SPACE)).count()
            + (npc & diffusion).count(),
    }


if __name__ == "__main__":
    found = violations(sys.argv[1])
    if "--json" in sys.argv:
        print(json.dumps(found))
    else:
        for rule, count in found.items():
            print(f"{rule}: {count}")
    sys.exit(1 if any(found.values()) else 0)
