#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lu_b.py    LU.b reach of substrate ties over N+ Activ
# ----------------------------------------------------------------------------

import math

from gds_top import InputError, db, run, shapes

# Layer table, layout rules chapter 2
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

# LU.b 20.00 um, layout rules 7.2.2 and LU_b in sg13g2_tech_default.json
TIE_REACH   = 20.0
DISC_SIDES  = 256


def disc(radius):
    # Circumscribed polygon with flat sides facing the axes, so the reach is
    # exact along the axes and at most 3 nm long in other directions.
    outer = radius / math.cos(math.pi / DISC_SIDES)
    points = []
    for step in range(DISC_SIDES):
        angle = math.pi * (2 * step + 1) / DISC_SIDES
        points.append(db.Point(round(outer * math.cos(angle)), round(outer * math.sin(angle))))
    return db.Polygon(points)


def farthest(piece, ties, reach):
    area = db.Region(piece)
    if ties.is_empty():
        return math.inf, piece.bbox().center()

    # Reach that covers the whole piece
    box = piece.bbox()
    high = reach + box.width() + box.height()
    while True:
        near = ties.interacting(db.Region(box.enlarged(high, high)))
        if (area - near.minkowski_sum(disc(high))).is_empty():
            break
        high *= 2

    # Bisection to one grid step, keeping what the largest short reach leaves
    low, rest = reach, area
    while high - low > 1:
        middle = (low + high) // 2
        left = area - near.minkowski_sum(disc(middle))
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left
    return high, rest.bbox().center()


def check(top):
    dbu = top.layout().dbu
    activ = shapes(top, ACTIV)
    if activ.is_empty():
        raise InputError(f"no Activ ({ACTIV[0]}/{ACTIV[1]}) in {top.name}")

    # Derived layers, layout rules 4.2
    psd = shapes(top, PSD)
    pwell = db.Region(top.bbox()) - shapes(top, NWELL) - shapes(top, PWELL_BLOCK)
    nplus = (activ - psd - shapes(top, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell

    # N+ beyond reach
    reach = round(TIE_REACH / dbu)
    beyond = nplus - ties.minkowski_sum(disc(reach)).merged()
    found = [farthest(piece, ties, reach) for piece in beyond.each()]
    found.sort(key=lambda item: (-item[0], item[1].x, item[1].y))

    for distance, place in found:
        text = "no substrate tie in the cell" if math.isinf(distance) \
            else f"{distance * dbu:.3f} um from a substrate tie"
        print(f"LU.b  N+ Activ at ({place.x * dbu:.3f}, {place.y * dbu:.3f}) um, {text}")

    if not found:
        return 0, ""
    worst = found[0][0] * dbu
    if math.isinf(worst):
        return len(found), "no substrate tie"
    return len(found), f"farthest N+ Activ {worst:.3f} um from a substrate tie"


if __name__ == "__main__":
    run("LU.b", check)
