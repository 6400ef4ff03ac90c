# ------------------------------------------------------------------------------
# prbs.py    PRBS7 pattern and bench timing
# ------------------------------------------------------------------------------

BIT_NS = 1.0
START_NS = 2.0
EDGE_NS = 0.02
PREAMBLE = 16
COMPARED = 254


def prbs7(count, state=0x7F):
    # x^7 + x^6 + 1, seed all ones
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def pattern():
    return prbs7(PREAMBLE + COMPARED)


def pwl(bits, start_ns=START_NS, bit_ns=BIT_NS, edge_ns=EDGE_NS, initial=0):
    # 0/1 levels, scaled to vdd by the deck
    points = [(0.0, initial)]
    level = initial
    for index, bit in enumerate(bits):
        if bit != level:
            edge = start_ns + index * bit_ns
            points.append((edge, level))
            points.append((edge + edge_ns, bit))
            level = bit
    return points


def pwl_text(points, per_line=6):
    items = [f"{time:g}n {level}" for time, level in points]
    lines = []
    for first in range(0, len(items), per_line):
        lines.append("+ " + " ".join(items[first:first + per_line]))
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Search pattern
# ------------------------------------------------------------------------------
# PRBS7 runs seven ones from bit 120 straight into six zeros and a lone one
# (bits 127 to 133 of the repeated sequence), so one window holds the longest
# run of each level and the edge after each. Energy per bit follows the count
# of edges, so the window starts at bit 88, where the compared bits hold 20
# edges in 40 as the whole sequence holds 64 in 127.

SEARCH_START    = 88
SEARCH_BITS     = 48
SEARCH_PREAMBLE = 8
SEARCH_COMPARED = SEARCH_BITS - SEARCH_PREAMBLE


def search_pattern():
    return prbs7(SEARCH_START + SEARCH_BITS)[SEARCH_START:]
