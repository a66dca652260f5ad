"""The input range table: the strip capacitance band of each RANGE[1:0] code."""

import os
import re

from ketfe.ngspice import spice_number

FIXTURE = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "fixture.spice")
CODES = 4

# The specification's input range, in farads
INPUT_RANGE = (2e-12, 7e-12)


class RangeError(ValueError):
    pass


def read_table(path=FIXTURE):
    """Bands as (lowest, highest, code) in farads, None at the open ends.

    The table is the default of bench_range's code parameter, a chain of
    cdet comparisons that every bench evaluates in ngspice.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RangeError(f"{path}: {error}") from None
    match = re.search(r"^\.subckt bench_range\b.*?\bcode=\{(.*?)\}\s*$", text, re.M | re.I)
    if match is None:
        raise RangeError(f"{path}: no bench_range subcircuit with a code table")
    chain = match.group(1)
    steps = re.findall(r"cdet\s*<\s*([0-9.]+[a-z]*)\s*\?\s*(\d+)\s*:", chain, re.I)
    last = re.search(r":\s*(\d+)\s*$", chain)
    if not steps or last is None or len(steps) != chain.count("?"):
        raise RangeError(f"{path}: cannot read the code table {chain!r}")
    edges = [spice_number(edge) for edge, _ in steps]
    codes = [int(code) for _, code in steps] + [int(last.group(1))]
    if sorted(codes) != list(range(CODES)):
        raise RangeError(f"{path}: codes {codes} are not each of 0 to {CODES - 1} once")
    if any(upper <= lower for lower, upper in zip(edges, edges[1:])):
        raise RangeError(f"{path}: band edges {edges} do not rise")
    lows = [None] + edges
    highs = edges + [None]
    return list(zip(lows, highs, codes))


def code_for(cdet, table):
    """The code of the band holding cdet; an edge belongs to the band above it."""
    for lowest, highest, code in table:
        if highest is None or cdet < highest:
            return code
    raise RangeError("the table has no open upper band")
