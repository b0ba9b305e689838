"""Trim search, then 16 DC inputs at code centres across full scale, for the codes bench."""

import argparse
import sys

from .converter import TRIM_TEMP, TRIM_VDD
from .run import main
from .search import fixed_inputs, trim_search

LSB = 25e-3
CODES = [round(index * 63 / 15) for index in range(16)]


def centre(code):
    """The differential input at the centre of a code; code c spans (c - 32) to (c - 31) LSB."""
    return (code - 31.5) * LSB


def max_error(words, codes):
    if len(words) != len(codes) or not codes:
        raise ValueError(f"{len(words)} codes read for {len(codes)} inputs")
    if any(not isinstance(word, int) for word in words):
        raise ValueError("a code read is not an integer")
    return max(abs(word - code) for word, code in zip(words, codes))


def trimmed_codes():
    code = yield from trim_search()
    words = yield from fixed_inputs([(centre(c), code) for c in CODES])
    return code, words


def measure(converter, conditions):
    if conditions.at_trim_point:
        code, words = converter.run(conditions.vdd, conditions.temp, {"codes": trimmed_codes()})["codes"]
    else:
        code = converter.run(TRIM_VDD, TRIM_TEMP, {"trim": trim_search()})["trim"]
        words = converter.run(conditions.vdd, conditions.temp,
                              {"codes": fixed_inputs([(centre(c), code) for c in CODES])})["codes"]
    return {"max_error_lsb": max_error(words, CODES), "trim_code": code}


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=".", help="the project's root (default: here)")
    sys.exit(main(measure, parser.parse_args().root))
