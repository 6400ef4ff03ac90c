# ------------------------------------------------------------------------------
# test_fringe_table.py    wire model against the Magic fringe table
# ------------------------------------------------------------------------------

import csv
import math
from pathlib import Path
from typing import NamedTuple

import pytest

from misa_swing.kit import wire_rc

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "tests" / "cases" / "magic_fringe" / "fringe.csv"
HEADER = ["metal", "variant", "width_um", "spacing_um", "ground_af_um", "coupling_af_um"]
METALS = ("Metal3", "Metal4", "Metal5")
LEVELS = {"hrlc": -1, "typical": 0, "hrhc": 1}

HALO_UM        = 8.0     # sidehalo of the kit rules
FAR_UM         = 100.0   # spacing given to wire_rc for isolated rows
GROUND_LIMIT   = 0.01
COUPLING_LIMIT = 0.05    # Metal3 hrlc at 0.3 um is 4.4 % above, see kit.sidewall_offset
ROUNDING       = 1e-4    # Magic prints six digits


class Row(NamedTuple):
    metal:          str
    variant:        str
    width_um:       float
    spacing_um:     float | None
    ground_af_um:   float
    coupling_af_um: float | None


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def parse_row(fields):
    metal, variant, width, spacing, ground, coupling = fields
    if metal not in METALS or variant not in LEVELS:
        raise ValueError(f"unknown metal or variant '{metal}, {variant}'")

    isolated = spacing == "isolated"
    if isolated and coupling != "":
        raise ValueError("isolated row carries a coupling value")
    row = Row(metal, variant, float(width), None if isolated else float(spacing),
              float(ground), None if isolated else float(coupling))

    values = [row.width_um, row.ground_af_um] + ([] if isolated else [row.spacing_um])
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError("width, spacing and ground must be positive")
    if not isolated and not (math.isfinite(row.coupling_af_um) and row.coupling_af_um >= 0):
        raise ValueError("coupling must not be negative")
    return row


def read_table():
    try:
        lines = TABLE.read_text().splitlines()
    except FileNotFoundError:
        return [], f"{TABLE} is missing, run tests/cases/magic_fringe/measure.py to make it"

    body = [(number, line) for number, line in enumerate(lines, start=1) if not line.startswith("#")]
    if not body or body[0][1].split(",") != HEADER:
        return [], f"{TABLE}: header row is not '{','.join(HEADER)}'"

    rows = []
    for number, line in body[1:]:
        fields = next(csv.reader([line]), [])
        try:
            rows.append(parse_row(fields))
        except ValueError as error:
            return [], f"{TABLE}:{number}: garbled row '{line}' ({error})"
    return rows, None


def row_id(row):
    spacing = "isolated" if row.spacing_um is None else f"s{row.spacing_um}"
    return f"{row.metal}-{row.variant}-w{row.width_um}-{spacing}"


def model(row):
    return wire_rc(row.metal, row.width_um, row.spacing_um or FAR_UM, c_variant=LEVELS[row.variant])


ROWS, PROBLEM = read_table()
COUPLED = [row for row in ROWS if row.spacing_um is not None]
OUTSIDE = [row for row in COUPLED if row.spacing_um > HALO_UM]
ISOLATED = {row[:3]: row for row in ROWS if row.spacing_um is None}


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def test_table_reads():
    assert PROBLEM is None, PROBLEM
    assert ROWS, f"{TABLE} holds no rows"


@pytest.mark.parametrize("row", ROWS, ids=row_id)
def test_ground(row):
    rc = model(row)
    farads = rc.c_isolated_per_um if row.spacing_um is None else rc.c_ground_per_um
    value = farads * 1e18
    assert abs(value / row.ground_af_um - 1) < GROUND_LIMIT, \
        f"model {value:.4f} aF/um, Magic {row.ground_af_um:.4f} aF/um"


# Coupling may sit above the extractor but never below it, so the model errs
# on the pessimistic side for crosstalk and delay.
@pytest.mark.parametrize("row", COUPLED, ids=row_id)
def test_coupling(row):
    table = row.coupling_af_um
    for side in model(row).c_side_per_um:
        value = side * 1e18
        assert value >= table * (1 - ROUNDING), f"model {value:.4f} aF/um is below Magic {table:.4f} aF/um"
        assert value <= table * (1 + COUPLING_LIMIT), \
            f"model {value:.4f} aF/um is more than {COUPLING_LIMIT:.0%} above Magic {table:.4f} aF/um"


@pytest.mark.parametrize("row", OUTSIDE, ids=row_id)
def test_outside_halo(row):
    isolated = ISOLATED.get(row[:3])
    assert isolated is not None, f"{TABLE} has no isolated row for {row_id(row)}"
    assert row.coupling_af_um == 0
    assert abs(row.ground_af_um / isolated.ground_af_um - 1) < ROUNDING
