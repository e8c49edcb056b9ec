import sys

import klayout.db as db

# Rules on NPC outside areaid:core that the kit's KLayout deck leaves out, in nm.
ENCLOSURE = 100
WIDTH = 270
SPACE = 270
DIFFUSION_SPACE = 90


def violations(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()

    def region(layer, datatype):
        return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()

    scale = layout.dbu * 1000
    poly, licon, npc = region(66, 20), region(66, 44), region(95, 20)
    diffusion = (region(65, 20) + region(65, 44)).merged()
    gate_contacts = licon.interacting(poly).not_interacting(diffusion)

    def nm(value):
        return round(value / scale)

    return {
        "licon.15 NPC enclosure of a poly contact 0.1 um":
            npc.enclosing_check(gate_contacts, nm(ENCLOSURE), False, db.Metrics.Euclidian).count()
            + (gate_contacts - npc).count(),
        "npc.1 NPC width 0.27 um": npc.width_check(nm(WIDTH)).count(),
        "npc.2 NPC space 0.27 um": npc.space_check(nm(SPACE)).count(),
        "licon.4 NPC to diffusion 0.09 um":
            npc.separation_check(diffusion, nm(DIFFUSION_SPACE)).count() + (npc & diffusion).count(),
    }


if __name__ == "__main__":
    found = violations(sys.argv[1])
    for rule, count in found.items():
        print(f"{rule}: {count}")
    sys.exit(1 if any(found.values()) else 0)
