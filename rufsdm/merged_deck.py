"""A long transient bench deck at one corner on the cells with parallel fingers merged.

signoff gives a command bench its folder, corner header and cells; the deck runs on the merged
cells, which give the same figures in about 0.6 times the seconds, and its figures, the lines that
the deck echoes as 'name = value', are printed for signoff to read.
"""

import argparse
import os
import re
import sys

from rufsdm import blocks, netlist


def figures(log):
    """The deck's 'name = value' lines; ngspice's own .meas lines pad the '=' and are left out."""
    return re.findall(r"^([a-z]\w*) = (\S+)$", log, re.MULTILINE)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="name of the deck in bench/, without .sp")
    args = parser.parse_args(argv)
    root = os.getcwd()
    try:
        folder, header, cells, _ = blocks.signoff_environment()
        merged = netlist.merged_file(folder, cells)
        log = blocks.simulate(root, folder, args.bench, header, merged)
        found = figures(log)
        if not found:
            raise blocks.BlockError(f"{args.bench} printed no figure")
        for name, value in found:
            print(f"{name} = {float(value):.6g}")
    except (KeyError, OSError, ValueError, blocks.BlockError, netlist.NetlistError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
