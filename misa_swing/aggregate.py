# ------------------------------------------------------------------------------
# aggregate.py    worst case of each figure over corners
# ------------------------------------------------------------------------------

import math
import numbers
import operator
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

# worse(new, old) is true where new replaces old as the worst value
WORSE = {"max": operator.gt, "min": operator.lt}

FIGURE = re.compile(r"[A-Za-z_]\w*\.[A-Za-z_]\w*")

# specification files of the link, and the benches the tool can run
ROOT         = Path(__file__).resolve().parent.parent
LIMITS       = ROOT / "signoff/swing_link.limits.toml"
PROJECT_ROWS = ROOT / "signoff/swing_link.toml"
TOOL_BENCHES = ("prbs", "idle", "hold", "psrr")

# figures that only the sign-off form of their bench prints
SIGNOFF_FIGURES = {
    "psrr.disturbed_bit_errors":  "the tool's forms of the psrr bench write no dout",
    "psrr.disturbed_extra_edges": "the tool's forms of the psrr bench write no dout",
}


class AggregateError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name:    str
    figure:  str                    # BENCH.NAME
    limit:   float
    sense:   str                    # "max" or "min"
    unit:    str = ""
    stretch: bool = False
    samples: int | None = None      # mismatch samples of the sign-off run
    corners: tuple[str, ...] = ()   # empty: every corner


@dataclass
class CornerFigures:
    corner:   str
    values:   dict[str, float]
    feasible: bool = True           # False: simulated cleanly but did not switch
    reason:   str = ""


@dataclass(frozen=True)
class Worst:
    row:             Row
    value:           float
    corner:          str
    margin:          float          # limit - value (max), value - limit (min)
    relative_margin: float | None   # None where the limit is 0
    passed:          bool


@dataclass(frozen=True)
class Summary:
    worst:      list[Worst]
    feasible:   bool
    infeasible: list[tuple[str, str]]   # (corner, reason)
    passed:     bool


# ------------------------------------------------------------------------------
# Rows from the specification files
# ------------------------------------------------------------------------------

def is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def spec_rows(path, index, table):
    label = table.get("name") if isinstance(table, dict) else None
    where = f"{path}: [[spec]] {label!r}" if label else f"{path}: [[spec]] number {index}"
    if not isinstance(table, dict):
        raise AggregateError(f"{where} is not a table")
    if not isinstance(label, str) or not label:
        raise AggregateError(f"{where} has no name")

    figure = table.get("figure")
    if not isinstance(figure, str) or not FIGURE.fullmatch(figure):
        raise AggregateError(f"{where}: figure {figure!r} is not of the form BENCH.NAME")
    unit = table.get("unit", "")
    stretch = table.get("stretch", False)
    samples = table.get("samples")
    corners = table.get("corners", [])
    if not isinstance(unit, str):
        raise AggregateError(f"{where}: unit {unit!r} is not a string")
    if not isinstance(stretch, bool):
        raise AggregateError(f"{where}: stretch {stretch!r} is not true or false")
    if samples is not None and (isinstance(samples, bool) or not isinstance(samples, int) or samples < 1):
        raise AggregateError(f"{where}: samples {samples!r} is not a positive whole number")
    if not isinstance(corners, list) or not all(isinstance(name, str) and name for name in corners):
        raise AggregateError(f"{where}: corners {corners!r} is not a list of corner names")

    senses = [sense for sense in ("min", "max") if sense in table]
    if not senses:
        raise AggregateError(f"{where} has neither min nor max")
    rows = []
    for sense in senses:
        limit = table[sense]
        if not is_number(limit) or not math.isfinite(limit):
            raise AggregateError(f"{where}: {sense} {limit!r} is not a finite number")
        rows.append(Row(name=label, figure=figure, limit=float(limit), sense=sense, unit=unit,
                        stretch=stretch, samples=samples, corners=tuple(corners)))
    return rows


def load_rows(*paths):
    rows = []
    for path in paths:
        path = Path(path)
        try:
            document = tomllib.loads(path.read_text())
        except OSError as error:
            raise AggregateError(f"{path}: cannot be read ({error.strerror or error})") from error
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise AggregateError(f"{path}: not valid TOML ({error})") from error
        tables = document.get("spec", [])
        if not isinstance(tables, list):
            raise AggregateError(f"{path}: spec is not an array of [[spec]] tables")
        for index, table in enumerate(tables, start=1):
            rows.extend(spec_rows(path, index, table))
    if not rows:
        raise AggregateError(f"no [[spec]] rows in {', '.join(str(path) for path in paths) or 'no files'}")
    return rows


def link_rows():
    return load_rows(LIMITS, PROJECT_ROWS)


def measured_rows(rows, bench_names):
    """Rows that the asked benches measure, and the others with the reason."""
    kept, left = [], []
    for row in rows:
        bench = row.figure.split(".")[0]
        if row.samples:
            left.append((row, f"mismatch row of the sign-off run ({row.samples} samples)"))
        elif bench not in TOOL_BENCHES:
            left.append((row, f"no {bench} bench in the tool yet"))
        elif bench not in bench_names:
            left.append((row, f"the {bench} bench was not asked for"))
        elif row.figure in SIGNOFF_FIGURES:
            left.append((row, SIGNOFF_FIGURES[row.figure]))
        else:
            kept.append(row)
    return kept, left


# ------------------------------------------------------------------------------
# Worst case over corners
# ------------------------------------------------------------------------------

def check_results(results):
    if not results:
        raise AggregateError("no corner results to aggregate")
    seen = set()
    for result in results:
        if result.corner in seen:
            raise AggregateError(f"corner {result.corner!r} is given twice")
        seen.add(result.corner)


def worst_case(row, results: Sequence[CornerFigures]):
    if row.sense not in WORSE:
        raise AggregateError(f"row {row.name!r}: sense {row.sense!r} is neither max nor min")
    check_results(results)
    held = [result.corner for result in results]
    absent = [name for name in row.corners if name not in held]
    if absent:
        raise AggregateError(f"row {row.name!r} is checked at {', '.join(absent)}, which the results do not hold")
    worse = WORSE[row.sense]

    value, corner = None, None
    for result in results:
        if row.corners and result.corner not in row.corners:
            continue
        # A corner that did not switch can lack figures, so those are skipped.
        # That corner marks the Summary infeasible in any case.
        if row.figure not in result.values and not result.feasible:
            continue
        if row.figure not in result.values:
            raise AggregateError(f"row {row.name!r}: figure {row.figure} missing at corner {result.corner}")
        candidate = result.values[row.figure]
        if not is_number(candidate) or math.isnan(candidate):
            raise AggregateError(f"row {row.name!r}: figure {row.figure} at corner {result.corner} "
                                 f"is {candidate!r}, not a number")
        if value is None or worse(candidate, value):
            value, corner = float(candidate), result.corner
    if value is None:
        raise AggregateError(f"row {row.name!r}: figure {row.figure} is held by no corner")

    margin = row.limit - value if row.sense == "max" else value - row.limit
    relative = margin / abs(row.limit) if row.limit != 0 else None
    return Worst(row=row, value=value, corner=corner, margin=margin,
                 relative_margin=relative, passed=margin >= 0)


def aggregate(rows, results: Sequence[CornerFigures]):
    check_results(results)
    # Rows with samples are the sign-off run's mismatch rows and are left out.
    checked = [row for row in rows if row.samples is None]
    if not checked:
        raise AggregateError("no rows to aggregate")
    worst = [worst_case(row, results) for row in checked]

    infeasible = [(result.corner, result.reason) for result in results if not result.feasible]
    feasible = not infeasible
    passed = feasible and all(item.passed for item in worst if not item.row.stretch)
    return Summary(worst=worst, feasible=feasible, infeasible=infeasible, passed=passed)


def corner_results(points, batch):
    """Figures of every corner from a batch of one-candidate decks, benches merged."""
    results = []
    for corner in points:
        values, feasible, reasons = {}, True, []
        for deck, outcomes in zip(batch.decks, batch.outcomes):
            if deck.corner.name == corner.name:
                values.update(outcomes[0].values)
                if not outcomes[0].feasible:
                    feasible = False
                    reasons.append(f"{deck.bench}: {outcomes[0].reason}")
        results.append(CornerFigures(corner.name, values, feasible, "; ".join(reasons)))
    return results
