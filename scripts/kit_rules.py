# ============================================================================
# kit_rules.py  margins to the latch-up and wide-metal spacing rules
# ============================================================================

import os
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
LATCHUP_UM = 20.0

# layer, name, width above which a line is wide, run above which the rule
# holds, least space
SPACING = [
    ((8, 0),   "Metal1",    0.30,  0.0,  0.22),
    ((10, 0),  "Metal2",    0.39,  1.0,  0.24),
    ((30, 0),  "Metal3",    0.39,  1.0,  0.24),
    ((50, 0),  "Metal4",    0.39,  1.0,  0.24),
    ((67, 0),  "Metal5",    0.39,  1.0,  0.24),
    ((10, 0),  "Metal2",   10.0,  10.0,  0.60),
    ((30, 0),  "Metal3",   10.0,  10.0,  0.60),
    ((50, 0),  "Metal4",   10.0,  10.0,  0.60),
    ((67, 0),  "Metal5",   10.0,  10.0,  0.60),
    ((134, 0), "TopMetal2", 5.0,  50.0,  5.00),
]

# Spaces are searched up to this far beyond the rule; a wider one is
# printed as beyond the search.
SEARCH_UM = 5.0


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

# The farthest N+ point from a tie is found by growing the ties until they
# cover all N+, halving the step each time. Growth is octagonal, so the
# figure is exact along the axes and up to 8 % high on a diagonal.
def farthest_nplus(layout, top):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return None
    if ties.is_empty():
        raise ValueError("N+ outside NWell and no substrate tie")
    dbu = layout.dbu
    low, high = 0, int(1000.0 / dbu)
    if not (nplus - ties.sized(high)).is_empty():
        raise ValueError("N+ more than 1 mm from every tie")
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - ties.sized(middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

def least_wide_space(layout, top, pair, width, run, rule):
    metal = region(layout, top, pair)
    if metal.is_empty():
        return None
    dbu = layout.dbu
    half = int(round(width / 2.0 / dbu)) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None
    border = metal.edges() & wide.edges()
    limit = int(round((rule + SEARCH_UM) / dbu))
    projection = int(round(run / dbu)) + 1 if run > 0 else None
    pairs = border.separation_check(metal.edges(), limit, False, db.Metrics.Euclidian,
                                    None, projection, None)
    least = None
    for pair in pairs.each():
        if pair.distance() == 0:
            continue
        space = pair.distance() * dbu
        least = space if least is None else min(least, space)
    return ("beyond", rule + SEARCH_UM) if least is None else ("least", least)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def measure(gds):
    if not os.path.isfile(gds):
        raise ValueError(f"no layout {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise ValueError(f"{gds} is not a layout: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds} has {len(tops)} top cells")
    top = tops[0]
    if top.bbox().empty():
        raise ValueError(f"{gds} is empty")

    lines = []
    farthest = farthest_nplus(layout, top)
    if farthest is None:
        lines.append((top.name, "LU.b", "no N+ outside NWell", None))
    else:
        lines.append((top.name, "LU.b", f"farthest N+ {farthest:.2f} um from a tie, limit {LATCHUP_UM:.2f} um",
                      LATCHUP_UM - farthest))
    for pair, name, width, run, rule in SPACING:
        rule_name = f"{name} wide {width:g}"
        result = least_wide_space(layout, top, pair, width, run, rule)
        if result is None:
            lines.append((top.name, rule_name, f"no {name} wider than {width:g} um", None))
        else:
            kind, space = result
            words = "least space" if kind == "least" else "no space under"
            lines.append((top.name, rule_name, f"{words} {space:.3f} um, rule {rule:.2f} um", space - rule))
    return lines


def main(paths):
    if not paths:
        print("usage: kit_rules.py BLOCK.gds ...", file=sys.stderr)
        return 2
    status = 0
    for gds in paths:
        try:
            lines = measure(gds)
        except ValueError as error:
            print(f"{gds}: {error}", file=sys.stderr)
            status = 1
            continue
        for block, rule, text, margin in lines:
            tail = "" if margin is None else f"  margin {margin:+.3f} um"
            print(f"{block:10s} {rule:18s} {text}{tail}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
