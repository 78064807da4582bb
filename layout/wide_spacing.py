"""Wide-line spacing of the metals, read flat from a GDS.

    python layout/wide_spacing.py LAYOUT.gds [TOPCELL]

The kit's rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR set a larger space beside a line wider than a
given width over a parallel run longer than a given length. The kit's KLayout deck, which the
sign-off's drc check runs, measures them as a separation between a metal and the wide part of the
same metal, and that finds nothing: on the core's layout of commit 3627fbc, two 0.6 um Metal2
lines 0.21 um apart over 60 um passed it. This script measures them as a space of the metal itself, with the projection
metric and the run as the least projection, and keeps the pairs in which one side lies on a part
of the metal wider than the rule's width (the opening of the metal by half that width) for more
than the run.
The figures are read from the kit's rule table. It prints one line a violation and exits 1 on
any, and 2 when the kit's table, the layout or its top cell can't be read.
"""

import json
import os
import sys
from pathlib import Path

import klayout.db as db

RULE_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# rule name, the table's key, GDS layer and datatype of the drawn metal
RULES = [
    ("M1.e", "M1_e", (8, 0)),
    ("M1.f", "M1_f", (8, 0)),
    ("M2.e", "Mn_e", (10, 0)),
    ("M2.f", "Mn_f", (10, 0)),
    ("M3.e", "Mn_e", (30, 0)),
    ("M3.f", "Mn_f", (30, 0)),
    ("M4.e", "Mn_e", (50, 0)),
    ("M4.f", "Mn_f", (50, 0)),
    ("M5.e", "Mn_e", (67, 0)),
    ("M5.f", "Mn_f", (67, 0)),
    ("TM2.bR", "TM2_bR", (134, 0)),
]
INDUCTOR = (27, 0)  # TM2.bR leaves TopMetal2 under the inductor layer out


class SpacingError(Exception):
    pass


def rule_table(pdk_root):
    path = Path(pdk_root) / RULE_TABLE
    try:
        return json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise SpacingError(f"can't read the kit's rule table {path}: {error}") from error


def rule_figures(table, key):
    """Space, width and run of one rule, in um."""
    try:
        return float(table[key]), float(table[key + "_w"]), float(table[key + "_cr"])
    except (KeyError, ValueError) as error:
        raise SpacingError(f"the kit's rule table has no figures for {key}: {error}") from error


def drawn(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def violations(region, space, width, run, dbu):
    """Edge pairs closer than space over more than run, one side on a part wider than width."""
    to_dbu = lambda um: int(round(um / dbu))
    wide_edges = region.sized(-to_dbu(width / 2)).sized(to_dbu(width / 2)).edges()
    pairs = region.space_check(to_dbu(space), False, db.Metrics.Projection, None,
                               to_dbu(run) + 1, None)
    found = []
    for pair in pairs.each():
        # the run beside the wide part: the length of either side that lies on it
        on_wide = max(sum(part.length() for part in (db.Edges([edge]) & wide_edges).each())
                      for edge in (pair.first, pair.second))
        if on_wide > to_dbu(run):
            found.append(pair)
    return found


def check(gds, top=None, pdk_root=None):
    """Lines 'RULE at (x, y): space S um' for every violation, sorted."""
    table = rule_table(pdk_root or os.environ.get("PDK_ROOT", ""))
    if not Path(gds).is_file():
        raise SpacingError(f"no layout at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise SpacingError(f"can't read {gds}: {error}") from error
    if top:
        cell = layout.cell(top)
        if cell is None:
            raise SpacingError(f"{gds} has no cell {top}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise SpacingError(f"{gds} has {len(tops)} top cells; name one")
        cell = tops[0]
    dbu = layout.dbu
    lines = []
    for name, key, layer in RULES:
        space, width, run = rule_figures(table, key)
        region = drawn(layout, cell, layer)
        if name == "TM2.bR":
            region = region - drawn(layout, cell, INDUCTOR)
        for pair in violations(region, space, width, run, dbu):
            centre = pair.bbox().center()
            lines.append(f"{name} at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}): "
                         f"space {pair.distance() * dbu:.3f} um, rule {space} um beside a line "
                         f"wider than {width} um over a run of more than {run} um")
    return sorted(lines)


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        lines = check(argv[1], argv[2] if len(argv) == 3 else None)
    except SpacingError as error:
        print(f"wide_spacing: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    print(f"wide_spacing: {len(lines)} violation(s) of {', '.join(name for name, _, _ in RULES)} "
          f"in {argv[1]}")
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
