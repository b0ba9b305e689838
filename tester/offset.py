"""Trim search and midscale transition before and after trim, for the offset bench."""

import argparse
import sys

from .converter import TRIM_TEMP, TRIM_VDD
from .run import main
from .search import MID_TRIM, transition_search, trim_search

# After trim the transition lies within a few millivolts, so its search starts narrower and widens if needed.
TRIMMED_SPAN = 16e-3


def trimmed_transition():
    code = yield from trim_search()
    # A code above 0 was kept because it read below 32 at zero input, so its transition lies above 0 V
    # and that reading is the low end of the bracket.
    if code:
        transition = yield from transition_search(code, 0.0, TRIMMED_SPAN, low_known=True)
    else:
        transition = yield from transition_search(code, -TRIMMED_SPAN, TRIMMED_SPAN)
    return code, transition


def measure(converter, conditions):
    if conditions.at_trim_point:
        found = converter.run(conditions.vdd, conditions.temp,
                              {"trimmed": trimmed_transition(), "pretrim": transition_search(MID_TRIM)})
        code, trimmed = found["trimmed"]
        pretrim = found["pretrim"]
    else:
        code = converter.run(TRIM_VDD, TRIM_TEMP, {"trim": trim_search()})["trim"]
        found = converter.run(conditions.vdd, conditions.temp,
                              {"trimmed": transition_search(code, -TRIMMED_SPAN, TRIMMED_SPAN), "pretrim": transition_search(MID_TRIM)})
        trimmed, pretrim = found["trimmed"], found["pretrim"]
    return {"trimmed_mv": trimmed * 1e3, "pretrim_mv": pretrim * 1e3, "trim_code": code}


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=".", help="the project's root (default: here)")
    sys.exit(main(measure, parser.parse_args().root))
