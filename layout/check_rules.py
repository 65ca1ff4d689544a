# ------------------------------------------------------------------------------
# check_rules.py -- own check of LU.b and wide-line spacing
# ------------------------------------------------------------------------------

import argparse
import sys

import pya

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)

# metal: (layer, wider than, space, run above), in um
WIDE_RULES = [
    ("Metal1",    (8, 0),   0.30, 0.22, 1.0),
    ("Metal1",    (8, 0),   10.0, 0.60, 10.0),
    ("Metal2",    (10, 0),  0.39, 0.24, 1.0),
    ("Metal2",    (10, 0),  10.0, 0.60, 10.0),
    ("Metal3",    (30, 0),  0.39, 0.24, 1.0),
    ("Metal3",    (30, 0),  10.0, 0.60, 10.0),
    ("Metal4",    (50, 0),  0.39, 0.24, 1.0),
    ("Metal4",    (50, 0),  10.0, 0.60, 10.0),
    ("Metal5",    (67, 0),  0.39, 0.24, 1.0),
    ("Metal5",    (67, 0),  10.0, 0.60, 10.0),
    ("TopMetal2", (134, 0), 5.0,  5.00, 50.0),
]
TIE_REACH = 20.0


def region(layout, top, spec):
    return pya.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()


def main():
    parser = argparse.ArgumentParser(description="Measures LU.b and the wide-line spacing of a GDS")
    parser.add_argument("gds")
    args = parser.parse_args()
    layout = pya.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    dbu = layout.dbu

    # LU.b: every part of N+ Activ outside NWell within 20 um of a substrate tie
    activ, psd, nwell = (region(layout, top, spec) for spec in (ACTIV, PSD, NWELL))
    n_plus = activ - psd - nwell
    ties = (activ & psd) - nwell
    reach = ties.sized(int(TIE_REACH / dbu))
    far = n_plus - reach
    far_um2 = far.area() * dbu * dbu
    print(f"lu_b_far_um2 = {far_um2:.4g}")
    failures = 0 if far.is_empty() else 1
    for box in list(far.each())[:5]:
        print(f"  N+ beyond {TIE_REACH:g} um of a tie at {box.bbox().center().x * dbu:.2f}, {box.bbox().center().y * dbu:.2f}")

    # wide-line spacing
    for name, spec, width, space, run in WIDE_RULES:
        metal = region(layout, top, spec)
        half = int(round(width / 2 / dbu))
        wide = metal.sized(-half).sized(half)
        errors = metal.separation_check(wide, int(round(space / dbu)), False, pya.Region.Euclidian, None,
                                        int(round(run / dbu)) + 1, None)
        count = errors.count()
        print(f"{name.lower()}_wide_{width:g}_errors = {count}")
        for pair in list(errors.each())[:3]:
            edge = pair.first
            print(f"  {name} under {space:g} um beside a line wider than {width:g} um at {edge.p1.x * dbu:.2f}, {edge.p1.y * dbu:.2f}")
        failures += count
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
