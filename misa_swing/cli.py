# ------------------------------------------------------------------------------
# cli.py    misa-swing command line
# ------------------------------------------------------------------------------

import argparse
import math
import shlex
import sys
from pathlib import Path

from tqdm import tqdm

from misa_swing import aggregate, corners, netlist, runner
from misa_swing.revision import commit
from misa_swing import screen as screening
from misa_swing import size as sizing
from misa_swing.aggregate import AggregateError
from misa_swing.corners import CornerError
from misa_swing.kit import KitError
from misa_swing.post import PostError
from misa_swing.runner import RunError
from misa_swing.wire import SizesError as WireSizesError

SCREEN_SEED = screening.SEED
BENCHES = aggregate.TOOL_BENCHES
CORNER_SETS = {
    "full":    lambda: corners.full_set(),
    "signoff": lambda: corners.signoff_set(),
    "search":  lambda: corners.search_set(),
}

# figures of the per-corner table of the report
CORNER_COLUMNS = (
    ("prbs.bit_errors", "bit errors", "{:.0f}"),
    ("prbs.swing_min_v", "swing min V", "{:.3f}"),
    ("prbs.swing_max_v", "swing max V", "{:.3f}"),
    ("prbs.peak_v", "peak V", "{:.3f}"),
    ("prbs.delay_ps", "delay ps", "{:.0f}"),
    ("prbs.wire_delay_ps", "wire delay ps", "{:.0f}"),
    ("prbs.energy_pj", "energy pJ", "{:.3f}"),
    ("psrr.step_coeff", "step", "{:.3f}"),
    ("psrr.ripple_coeff", "ripple", "{:.3f}"),
    ("idle.current_ua", "idle uA", "{:.4f}"),
    ("idle.hold_errors", "hold errors", "{:.0f}"),
    ("idle.wire_high_v", "held high V", "{:.3f}"),
    ("idle.wire_low_v", "held low V", "{:.3f}"),
    ("hold.first_bit_errors", "first errors", "{:.0f}"),
    ("hold.first_delay_ps", "first delay ps", "{:.0f}"),
    ("hold.pulse_return_delay_ps", "pulse return ps", "{:.0f}"),
)

# wire peak at the receiver's input, which no row limits
PEAK = "prbs.peak_v"


# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------

def show(value, form="{:.4g}"):
    if value is None:
        return "-"
    if math.isinf(value):
        return "no edge" if value > 0 else "-inf"
    return form.format(value)


def worst_table(summary):
    lines = [
        "| Row | Figure | Limit | Worst | Corner | Margin | Result |",
        "|-----|--------|-------|-------|--------|--------|--------|",
    ]
    for worst in summary.worst:
        row = worst.row
        limit = f"{row.sense} {row.limit:g}"
        result = "pass" if worst.passed else "FAIL"
        if row.stretch:
            result += " (stretch)"
        lines.append(f"| {row.name} | {row.figure} | {limit} | {show(worst.value)} | "
                     f"{worst.corner} | {show(worst.margin)} | {result} |")
    return lines


def peak_line(results):
    peaks = []
    for result in results:
        value = result.values.get(PEAK)
        if value is None:
            # as in the worst case, a corner that did not switch may lack it
            if result.feasible:
                raise AggregateError(f"figure {PEAK} missing at corner {result.corner}")
            continue
        if not math.isfinite(value):
            raise AggregateError(f"figure {PEAK} at corner {result.corner} is {value!r}")
        peaks.append((value, result.corner))
    if not peaks:
        raise AggregateError(f"figure {PEAK} is held by no corner")
    value, corner = max(peaks, key=lambda peak: peak[0])
    return (f"The wire's greatest peak at the receiver's input is {value:.3f} V (peak_v), at {corner}. "
            f"No row limits it, because the swing rows sample the wire only at bit ends.")


def corner_table(results):
    header = "| Corner | " + " | ".join(title for _, title, _ in CORNER_COLUMNS) + " |"
    rule = "|--------|" + "|".join("-" * (len(title) + 2) for _, title, _ in CORNER_COLUMNS) + "|"
    lines = [header, rule]
    for result in results:
        cells = [show(result.values.get(figure), form) for figure, _, form in CORNER_COLUMNS]
        lines.append(f"| {result.corner} | " + " | ".join(cells) + " |")
    return lines


# ------------------------------------------------------------------------------
# verify
# ------------------------------------------------------------------------------

def verify(arguments, command):
    # the commit is taken before the run, so that later edits are not credited to it
    revision = commit()
    sizes_path = Path(arguments.sizes)
    sizes = netlist.load_sizes(sizes_path)
    points = CORNER_SETS[arguments.corners]()
    bench_names = arguments.benches.split(",")
    unknown = [name for name in bench_names if name not in BENCHES]
    if unknown:
        raise RunError(f"unknown bench {', '.join(unknown)}, expected some of {', '.join(BENCHES)}")
    rows, left = aggregate.measured_rows(aggregate.link_rows(), bench_names)

    folder = Path(arguments.runs) / arguments.name
    work = folder / "work"
    decks = [runner.prepare(bench, corner, [sizes], work / f"{bench}_{corner.name}", command)
             for corner in points for bench in bench_names]

    with tqdm(total=len(decks), desc="verify", unit="deck", file=sys.stderr) as bar:
        batch = runner.run(decks, parallel=arguments.jobs, progress=bar.update)

    results = aggregate.corner_results(points, batch)
    summary = aggregate.aggregate(rows, results)

    table = worst_table(summary)
    peak = [peak_line(results), ""] if "prbs" in bench_names else []
    print("\n".join(table + peak[:1]))
    verdict = "every measured row passes" if summary.passed else "rows fail"
    print(f"verify: {verdict}; report in {folder / 'report.md'}")

    chosen_by = sizes.get("source", {}).get("chosen_by", "not stated")
    report = [
        f"# Verify run {arguments.name}",
        "",
        "This report was written by `misa-swing verify`.",
        "",
        f"- Command: `{command}`",
        f"- Commit: {revision}",
        f"- Sizes: `{sizes_path}` ({chosen_by})",
        f"- Corners: {arguments.corners} set, {len(points)} points",
        f"- Benches: {', '.join(bench_names)}, at schematic level with the pi3 wire of each corner's variant",
        f"- Simulations: {batch.simulations} in {len(decks)} decks, ngspice one thread each, "
        f"{arguments.jobs or runner.cores()} at once, {batch.cpu_seconds:.0f} s of CPU",
        "",
        "## 1. Worst case over corners",
        "",
        "Each row's worst case over the corners, the corner that set it and the margin "
        "against the limit (negative where the row fails) are listed below.",
        "",
        *table,
        "",
        *peak,
    ]
    if not summary.feasible:
        report += ["Corners where the link did not switch are listed below.", ""]
        report += [f"- {corner}: {reason}" for corner, reason in summary.infeasible]
        report.append("")
    report += [
        "## 2. Figures at each corner",
        "",
        "The main figures at every corner are listed below. A delay shown as \"no edge\" "
        "means that at least one edge did not reach dout.",
        "",
        *corner_table(results),
        "",
        "## 3. Rows not measured here",
        "",
        "The rows below are not measured by this run.",
        "",
        *[f"- {row.name} ({row.figure}): {reason}" for row, reason in left],
        "",
    ]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.md").write_text("\n".join(report).rstrip() + "\n")
    return 0 if summary.passed else 1


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="misa-swing", description="Sizing tool of the low-swing link")
    steps = top.add_subparsers(dest="step", required=True)
    check = steps.add_parser("verify", help="every bench over a corner set, worst case of each row")
    check.add_argument("--sizes", default="design/sizes.toml", help="sizes file of the design")
    check.add_argument("--name", default="verify", help="run folder under the runs folder")
    check.add_argument("--runs", default="runs", help="folder that holds the run folders")
    check.add_argument("--corners", choices=sorted(CORNER_SETS), default="full")
    check.add_argument("--benches", default=",".join(BENCHES), help="comma-separated benches")
    check.add_argument("--jobs", type=int, default=None, help="decks at once (default: cores)")

    screen = steps.add_parser("screen", help="folded Plackett-Burman screen of delay and energy")
    screen.add_argument("--sizes", default="design/mj_hand.toml", help="sizes file of the design")
    screen.add_argument("--name", default="screen", help="run folder under the runs folder")
    screen.add_argument("--runs", default="runs", help="folder that holds the run folders")
    screen.add_argument("--seed", type=int, default=SCREEN_SEED,
                        help=f"ngspice seed of every deck (default {SCREEN_SEED})")
    screen.add_argument("--rows", type=row_list, default=None,
                        help="comma-separated runs of the folded design (1 to 24) to run alone, "
                             "with no fit and no direct pair")
    screen.add_argument("--jobs", type=int, default=None, help="decks at once (default: cores)")

    sizing = steps.add_parser("size", help="Optuna and NSGA-II search of the sizes")
    sizing.add_argument("--space", default="design/search.toml", help="search-space file")
    sizing.add_argument("--name", default="size", help="run folder under the runs folder")
    sizing.add_argument("--runs", default="runs", help="folder that holds the run folders")
    sizing.add_argument("--topologies", default=None,
                        help="comma-separated topologies (default: every one of the space)")
    sizing.add_argument("--trials", type=int, default=None, help="Optuna trials in all")
    sizing.add_argument("--reference-trials", type=int, default=None,
                        help="Optuna trials of the full-swing reference, apart from --trials")
    sizing.add_argument("--generations", type=int, default=None, help="NSGA-II generations")
    sizing.add_argument("--population", type=int, default=None, help="NSGA-II population")
    sizing.add_argument("--seed", type=int, default=None, help="seed of both samplers")
    sizing.add_argument("--batch", type=int, default=8, help="candidates evaluated together")
    sizing.add_argument("--objective", default=None,
                        help="sizes file whose [objective] the MJ reproduction searches for")
    sizing.add_argument("--finalists", type=int, default=5,
                        help="points that must pass the 45-corner verify (0: no verify)")
    sizing.add_argument("--jobs", type=int, default=None, help="decks at once (default: cores)")

    plot = steps.add_parser("screen-plot", help="effects chart of a screen run's figures")
    plot.add_argument("figures", help="screen.json of a screen run")
    plot.add_argument("output", help="PNG to write")
    return top


def row_list(text):
    try:
        return [int(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a comma-separated list of run numbers") from None


def screen(arguments, command):
    # the commit is taken before the run, so that later edits are not credited to it
    revision = commit()
    folder = Path(arguments.runs) / arguments.name
    result = screening.screen(arguments.sizes, folder, command, seed=arguments.seed,
                              jobs=arguments.jobs, rows=arguments.rows)
    header = {"name": arguments.name, "command": command, "commit": revision,
              "seed": arguments.seed}
    data = screening.write(result, arguments.sizes, folder, header)
    for response, entry in data.get("responses", {}).items():
        ranked = ", ".join(f"{item['name']} {item['effect']:+.4g}" for item in entry["ranked"])
        print(f"screen: {response} ({entry['unit']}): {ranked}; ME {entry['lenth']['me']:.4g}, "
              f"SME {entry['lenth']['sme']:.4g}")
    misses = [check for check in data.get("checks", []) if not check["within"]]
    for check in misses:
        print(f"screen: the direct pair of {check['factor']} gives {check['direct']:+.4g} against "
              f"the screen's {check['effect']:+.4g} for {check['response']}")
    print(f"screen: report in {folder / 'report.md'}")
    return 1 if misses else 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    arguments = parser().parse_args(argv)
    command = shlex.join(["misa-swing", *argv])
    try:
        if arguments.step == "screen":
            return screen(arguments, command)
        if arguments.step == "size":
            return sizing.main(arguments, command, commit())
        if arguments.step == "screen-plot":
            screening.plot(arguments.figures, arguments.output)
            return 0
        return verify(arguments, command)
    except (RunError, AggregateError, CornerError, PostError, screening.ScreenError,
            netlist.SizesError, WireSizesError, KitError, sizing.SizeError,
            sizing.search.SearchError, sizing.SpaceError) as error:
        print(f"misa-swing {arguments.step}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
