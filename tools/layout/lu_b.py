"""LU.b: every part of an N+ area outside an NWell lies within 20 um of a substrate tie.

N+ active is Activ without pSD, a tie is Activ under pSD outside every NWell. Prints the
number of N+ pieces that lie farther out and exits 1 when there is any."""
import sys

import klayout.db as db

from rule_check import read_top, run

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
REACH = 20.0


def violations(path):
    layout, top = read_top(path)

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    activ, psd, nwell = region(ACTIV), region(PSD), region(NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    reach = round(REACH / layout.dbu)
    covered = ties.sized(reach, reach, 2)
    return (nplus - covered).merged()


def main(argv):
    def describe(piece):
        box = piece.bbox()
        return f"N+ farther than {REACH:g} um from a tie at ({box.left * 0.001:.2f}, {box.bottom * 0.001:.2f})"
    return run(argv, "LU.b", lambda path: violations(path).each(), describe)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
