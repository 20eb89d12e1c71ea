import math
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

LU_B_LIMIT = 20.0  # um
DISK_SIDES = 128  # inscribed, so a distance reads at most 0.03 % high

# METAL SPACE RULES
# Each tier is (space, width, run) in um, after M1.e/M1.f, Mn.e/Mn.f and TM2.bR.
WIDE_SPACE = [
    ("metal1", (8, 0), [(0.22, 0.3, 1.0), (0.6, 10.0, 10.0)]),
    ("metal2", (10, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    ("metal3", (30, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    ("metal4", (50, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    ("metal5", (67, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    ("topmetal2", (134, 0), [(5.0, 5.0, 50.0)]),
]


def fail(message):
    print(f"kit_rules: {message}", file=sys.stderr)
    sys.exit(2)


def load(path, top_name):
    try:
        with open(path, "rb") as stream:
            magic = stream.read(4)
    except OSError as error:
        fail(f"cannot open {path}: {error.strerror}")
    if magic != b"\x00\x06\x00\x02":
        fail(f"{path} is not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    top = layout.cell(top_name)
    if top is None:
        fail(f"{path} has no cell {top_name}")
    if top.bbox().empty():
        fail(f"cell {top_name} holds no shapes")
    return layout, top


def shapes(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def disk(radius):
    steps = [2 * math.pi * k / DISK_SIDES for k in range(DISK_SIDES)]
    return db.Polygon([db.Point(round(radius * math.cos(a)), round(radius * math.sin(a))) for a in steps])


def uncovered(nplus, ties, radius):
    return nplus - ties.minkowski_sum(disk(radius))


def worst_distance(nplus, ties, bound=None):
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf
    box = (nplus + ties).bbox()
    low, high = 0.0, bound or 2 * math.hypot(box.width(), box.height())
    # Points already within reach of a tie can be dropped, and so can ties out of reach.
    while high - low > 2:
        middle = (low + high) / 2
        near = ties.interacting(nplus.sized(math.ceil(middle)))
        rest = uncovered(nplus, near, middle)
        if rest.is_empty():
            high = middle
        else:
            low, nplus = middle, rest
    return high


def latchup(layout, top):
    def get(spec):
        return shapes(layout, top, spec)

    activ = get(ACTIV)
    psd = get(PSD)

    # Devices in PWell
    # A 1 nm ring on the DigiSub edge cuts PWell, as in the kit deck. Unlike the deck, a tap
    # needs a contact to count as a tie, and every point of an N+ area must be within reach.
    digisub = get(DIGISUB)
    outside = get(NWELL) + get(PWELL_BLOCK) + (digisub - digisub.sized(-1))
    nplus = activ - psd - get(NSD_BLOCK) - outside
    ties = ((activ & psd) - outside).interacting(get(CONT))

    limit = round(LU_B_LIMIT / layout.dbu)
    violations = nplus.interacting(uncovered(nplus, ties, limit)).count()
    return violations, worst_distance(nplus, ties, limit if violations == 0 else None) * layout.dbu


def wide_space(layout, metal, wide_metal, tier):
    space, width, run = (round(value / layout.dbu) for value in tier)
    half = width // 2
    wide = wide_metal.sized(-half).sized(half)
    pairs = metal.separation_check(wide, space, min_projection=run + 1)
    return pairs.polygons().merged().count()


def main(arguments):
    if len(arguments) != 2:
        fail("usage: kit_rules.py LAYOUT.gds TOPCELL")
    layout, top = load(*arguments)

    # LATCH-UP
    violations, worst = latchup(layout, top)
    total = violations
    print(f"lu_b_violations = {violations}")
    print(f"lu_b_worst_distance_um = {worst:.3f}")

    # WIDE METAL SPACING
    # Inductor turns are exempt from the TopMetal2 wide-line space.
    inductor = shapes(layout, top, IND)
    for name, spec, tiers in WIDE_SPACE:
        metal = shapes(layout, top, spec)
        wide_metal = metal - inductor if name == "topmetal2" else metal
        count = sum(wide_space(layout, metal, wide_metal, tier) for tier in tiers)
        total += count
        print(f"{name}_wide_space_violations = {count}")

    print(f"kit_rule_violations = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
