#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wide_metal.py    spacing beside wide metal lines
# ----------------------------------------------------------------------------

from gds_top import InputError, db, run, shapes

# Layer table, layout rules chapter 2
METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}
IND = (27, 0)

# Rule, metal, wider than, run over, min space (um)
RULES = [
    # M1.e, M1.f: layout rules 5.16, M1_e* and M1_f* in sg13g2_tech_default.json
    ("M1.e",   "Metal1",     0.30,   1.0,  0.22),
    ("M1.f",   "Metal1",    10.0,   10.0,  0.60),

    # Mn.e, Mn.f: layout rules 5.17, Mn_e* and Mn_f* in sg13g2_tech_default.json
    ("M2.e",   "Metal2",     0.39,   1.0,  0.24),
    ("M2.f",   "Metal2",    10.0,   10.0,  0.60),
    ("M3.e",   "Metal3",     0.39,   1.0,  0.24),
    ("M3.f",   "Metal3",    10.0,   10.0,  0.60),
    ("M4.e",   "Metal4",     0.39,   1.0,  0.24),
    ("M4.f",   "Metal4",    10.0,   10.0,  0.60),
    ("M5.e",   "Metal5",     0.39,   1.0,  0.24),
    ("M5.f",   "Metal5",    10.0,   10.0,  0.60),

    # TM2.bR: layout rules 5.25, TM2_bR* in sg13g2_tech_default.json
    ("TM2.bR", "TopMetal2",  5.0,   50.0,  5.00),
]


def wide_edges(metal, exempt, width, dbu):
    # Keep only edges of the drawn metal, which drops the cuts that the
    # opening makes where a wide line narrows.
    half = round(width / 2 / dbu)
    wide = (metal - exempt).sized(-half).sized(half)
    return metal.edges() & wide.edges()


def check(top):
    dbu = top.layout().dbu
    metals = {name: shapes(top, layer) for name, layer in METALS.items()}
    absent = [name for name, region in metals.items() if region.is_empty()]
    if len(absent) == len(metals):
        raise InputError(f"no metal of {', '.join(METALS)} in {top.name}")
    if absent:
        print(f"wide_metal: no shapes on {', '.join(absent)}")

    # TM2.bR is not checked within IND
    exempt = {"TopMetal2": shapes(top, IND)}

    found = []
    for rule, name, width, length, space in RULES:
        metal = metals[name]
        if metal.is_empty():
            continue
        edges = wide_edges(metal, exempt.get(name, db.Region()), width, dbu)

        # min_projection is inclusive, so one grid step makes the run exceed the limit
        pairs = edges.separation_check(metal.edges(), round(space / dbu),
                                       min_projection=round(length / dbu) + 1)

        # Two wide lines give each space twice, once from either side
        seen = set()
        for pair in pairs.each():
            key = frozenset((str(pair.first), str(pair.second)))
            if key in seen:
                continue
            seen.add(key)
            place = pair.bbox().center().to_dtype(dbu)
            found.append((pair.distance() * dbu, rule, space, place))

    found.sort(key=lambda item: (item[0], item[1], item[3].x, item[3].y))
    for distance, rule, space, place in found:
        print(f"{rule:<7} space {distance:.3f} um, min {space:.2f} um, "
              f"at ({place.x:.3f}, {place.y:.3f}) um")

    if not found:
        return 0, ""
    distance, rule, _, _ = found[0]
    return len(found), f"smallest space {distance:.3f} um ({rule})"


if __name__ == "__main__":
    run("wide_metal", check)
