# ==================================================================================================
# mim_area.py
# MIM area of one cell against the kit's MIM.gR
# ==================================================================================================

import argparse
import json
import math
import os
import sys
from fractions import Fraction

import klayout.db as db

from gds_file import CheckFailure, read_gds

# GDS layer and datatype of the MIM drawing, as the kit's deck reads it (mim_drw)
MIM = (36, 0)

# The kit's rule values and the key of MIM.gR among them
RULE_VALUES = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks",
                           "sg13g2_tech_default.json")
RULE_GROUP  = "drc_rules"
RULE_KEY    = "Mim_gR"

REASON_MAX_CHARS = 600


def kit_limit():
    """MIM.gR in um2, from the kit's rule values."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckFailure("PDK_ROOT is not set, so the kit's MIM.gR value cannot be read")
    path = os.path.join(root, RULE_VALUES)
    try:
        with open(path) as handle:
            document = json.load(handle)
    except OSError as error:
        raise CheckFailure(f"cannot read the kit's rule values {path}: {error.strerror}")
    except ValueError as error:
        raise CheckFailure(f"the kit's rule values {path} are not JSON: {error}")
    rules = document.get(RULE_GROUP) if isinstance(document, dict) else None
    value = rules.get(RULE_KEY) if isinstance(rules, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CheckFailure(f"{path} has no positive {RULE_GROUP}.{RULE_KEY}")
    return Fraction(repr(value))


def mim_area(layout, top_name):
    """Merged area of MIM over every placement under the top cell, in um2."""
    top = layout.cell(top_name)
    if top is None:
        raise CheckFailure(f"no cell {top_name}")
    index = layout.find_layer(*MIM)
    if index is None:
        raise CheckFailure(f"no MIM ({MIM[0]}/{MIM[1]}) under {top_name}")
    area = db.Region(top.begin_shapes_rec(index)).merged().area()
    if area == 0:
        raise CheckFailure(f"no MIM ({MIM[0]}/{MIM[1]}) under {top_name}")
    return area * Fraction(repr(layout.dbu)) ** 2


def um2_text(value):
    return f"{float(value):.6f}".rstrip("0").rstrip(".")


def check(options):
    """Verdict text and whether it passes."""
    layout = read_gds(options.gds)
    area = mim_area(layout, options.top)
    if options.limit_um2 is None:
        limit = kit_limit()
        bound = f"the kit recommends at most {um2_text(limit)} um2 a chip"
    else:
        limit = Fraction(repr(options.limit_um2))
        bound = f"the test limit is at most {um2_text(limit)} um2"
    return f"{um2_text(area)} um2 of MIM, {bound}", area <= limit


def positive_um2(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive area")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Total MIM area of one top cell against the kit's recommended MIM area per chip (MIM.gR).",
        epilog="Example: python3 checks/mim_area.py --gds build/gds/rx_i.gds --top rx_i. The top cell's hierarchy "
               f"is flattened (every placement counts, arrays of references too), MIM {MIM[0]}/{MIM[1]} is merged, "
               f"so that overlaps count once, and its area is judged against {RULE_KEY} in "
               f"$PDK_ROOT/{RULE_VALUES}. It prints 'mim_area TOP = pass (...)' or 'mim_area TOP = FAIL (...)' "
               "and exits with 1 on a failure and with 2 on a usage error. A file that cannot be read, a missing "
               "top cell, a top cell without MIM and a kit value that cannot be read all fail.")
    parser.add_argument("--gds", required=True, help="GDS file holding the top cell")
    parser.add_argument("--top", required=True, metavar="CELL", help="top cell whose MIM area is judged")
    parser.add_argument("--limit-um2", type=positive_um2, metavar="UM2",
                        help=f"for the tests only: judge against this area instead of the kit's {RULE_KEY}")
    options = parser.parse_args(argv)

    try:
        text, passed = check(options)
    except CheckFailure as failure:
        text, passed = str(failure), False
    except Exception as error:  # a check that breaks must fail, never pass
        text, passed = f"checker error: {error!r}", False

    text = " ".join(text.split())[:REASON_MAX_CHARS]
    print(f"mim_area {options.top} = {'pass' if passed else 'FAIL'} ({text})")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
