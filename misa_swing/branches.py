# ------------------------------------------------------------------------------
# branches.py    energy per bit by supply branch
# ------------------------------------------------------------------------------

import argparse
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from misa_swing import benches, corners, netlist, post, prbs, runner
from misa_swing.revision import commit

ROOT    = corners.ROOT
COMMAND = "python -m misa_swing.branches"

# Driver devices on a supply of their own, by topology. Every other driver
# device on vdd is the driver logic.
BRANCHES = {
    "grd_kick":  {"kick": ("XMPKK",), "hold": ("XMPS", "XMPK")},
    "ddc":       {"output": ("XMNU",)},
    "mj":        {"output": ("XMNU", "XMPB")},
    "fullswing": {"output": ("XMP2",)},
}
LOGIC    = "logic"
RECEIVER = "receiver"
TITLES   = {LOGIC: "driver logic", RECEIVER: "receiver"}

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PORTS  = {"swing_drv": ("din", "wire", "vdd", "vss"), "swing_rx": ("wire_in", "dout", "vdd", "vss")}
SUPPLY = "vdd"

# lines of the prbs deck that the branch deck replaces
SOURCE_LINE   = re.compile(r"^Vdd\s+vdd\s+0\s+\{vdd\}\s*$")
DRIVER_LINE   = re.compile(r"^Xdrv\s+din\s+wire\s+vdd\s+0\s+swing_drv\s*$")
RECEIVER_LINE = re.compile(r"^Xrx\s+wire_in\s+dout\s+vdd\s+0\s+swing_rx\s*$")
WRITE_LINE    = re.compile(r"^write prbs_0\.raw v\(din\) v\(dout\) v\(wire_in\) i\(vdd\) v\(vdd\)\s*$")


class BranchError(Exception):
    pass


def net(branch):
    return SUPPLY if branch == LOGIC else f"vdd_{branch}"


def source(branch):
    return "Vdd" if branch == LOGIC else f"V{branch}"


def title(branch):
    return TITLES.get(branch, branch)


def driver_branches(topology):
    if topology not in BRANCHES:
        raise BranchError(f"driver topology '{topology}' has no branch map, "
                          f"expected one of {', '.join(BRANCHES)}")
    return BRANCHES[topology]


def all_branches(topology):
    return [*driver_branches(topology), LOGIC, RECEIVER]


# ------------------------------------------------------------------------------
# Cell rewrite
# ------------------------------------------------------------------------------

@dataclass
class Split:
    text:    str
    devices: dict[str, list[str]]     # branch -> instances drawing from its supply


def device_nodes(line, cell):
    words = line.split()
    if not words[0].upper().startswith("X") or len(words) < 6 or words[5] not in MODELS:
        raise BranchError(f"{cell}: line '{line}' is not a kit device, so its supply cannot be told")
    if any(SUPPLY in word for word in words[6:]):
        raise BranchError(f"{cell}: line '{line}' names {SUPPLY} outside its terminals")
    return words


def split_cell(text, cell, branches):
    """The cell with every vdd terminal of each named device moved to its branch's net.

    Every other device keeps vdd, the cell's own port, and is listed under LOGIC.
    """
    ports = PORTS[cell]
    header = f".subckt {cell} {' '.join(ports)}"
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.split() == header.split()]
    if len(starts) != 1:
        raise BranchError(f"{cell}: {len(starts)} lines '{header}', expected one")
    ends = [index for index, line in enumerate(lines) if line.split() == [".ends", cell]]
    if len(ends) != 1 or ends[0] < starts[0]:
        raise BranchError(f"{cell}: no single '.ends {cell}' after its .subckt line")
    first, last = starts[0], ends[0]

    # branch nets must be new to the cell
    owner = {name: branch for branch, names in branches.items() for name in names}
    nodes = {word for line in lines[first + 1:last] if line.strip() and not line.startswith("*")
             for word in line.split()[1:5]}
    taken = [net(branch) for branch in branches if net(branch) in nodes]
    if taken:
        raise BranchError(f"{cell}: node {', '.join(taken)} is already in the cell")

    devices = {branch: [] for branch in [*branches, LOGIC]}
    seen = set()
    for index in range(first + 1, last):
        line = lines[index].strip()
        if not line or line.startswith("*"):
            continue
        words = device_nodes(line, cell)
        name = words[0]
        if name in seen:
            raise BranchError(f"{cell}: instance {name} appears twice")
        seen.add(name)
        terminals = words[1:5]
        if name not in owner:
            if SUPPLY in terminals:
                devices[LOGIC].append(name)
            continue
        branch = owner[name]
        if SUPPLY not in terminals:
            raise BranchError(f"{cell}: {name} of branch {branch} has no terminal on {SUPPLY}")
        # Every vdd terminal moves, bulk included, so each branch also carries
        # its devices' well and junction currents. Both nets sit at {vdd}, so
        # no device's bias changes.
        words[1:5] = [net(branch) if node == SUPPLY else node for node in terminals]
        lines[index] = " ".join(words)
        devices[branch].append(name)

    missing = [name for name in owner if name not in seen]
    if missing:
        raise BranchError(f"{cell}: no instance {', '.join(missing)} in the rendered cell")
    if not devices[LOGIC]:
        raise BranchError(f"{cell}: no device is left on {SUPPLY}")

    lines[first] = " ".join([".subckt", cell, *ports, *(net(branch) for branch in branches)])
    return Split("\n".join(lines) + "\n", devices)


def split_driver(text, topology):
    return split_cell(text, "swing_drv", driver_branches(topology))


def check_receiver(text):
    """The receiver as it is, once every use of vdd is known to be a device terminal."""
    split = split_cell(text, "swing_rx", {})
    return split.devices[LOGIC]


# ------------------------------------------------------------------------------
# Branch deck
# ------------------------------------------------------------------------------

def replace_once(lines, pattern, replacement, where):
    found = [index for index, line in enumerate(lines) if pattern.match(line)]
    if len(found) != 1:
        raise BranchError(f"{where}: {len(found)} lines match '{pattern.pattern}', expected one")
    lines[found[0]:found[0] + 1] = replacement


def branch_deck(text, topology, where):
    """The prbs deck with each branch on its own source and every branch current written."""
    driven = list(driver_branches(topology))
    lines = text.splitlines()

    # vdd is left to the driver logic
    sources = [f"{source(branch):<10} {net(branch):<13} 0 {{vdd}}" for branch in [*driven, RECEIVER]]
    replace_once(lines, SOURCE_LINE, [
        "Vdd        vdd           0 {vdd}",
        "* supply branches, Vdd on the driver logic alone",
        *sources,
    ], where)
    extra = " ".join(net(branch) for branch in driven)
    replace_once(lines, DRIVER_LINE, [f"Xdrv  din     wire    vdd 0 {extra} swing_drv"], where)
    replace_once(lines, RECEIVER_LINE, [f"Xrx   wire_in dout    {net(RECEIVER)} 0 swing_rx"], where)
    traces = " ".join(f"i({source(branch).lower()}) v({net(branch)})" for branch in [*driven, RECEIVER])
    replace_once(lines, WRITE_LINE,
                 [f"write prbs_0.raw v(din) v(dout) v(wire_in) i(vdd) v(vdd) {traces}"], where)

    # only the logic's source and the driver may still touch vdd
    users = [line.split()[0] for line in lines if SUPPLY in line.split() and not line.startswith("*")]
    if sorted(users) != ["Vdd", "Xdrv"]:
        raise BranchError(f"{where}: node {SUPPLY} is used by {', '.join(users)}, "
                          f"expected Vdd and Xdrv alone")
    return "\n".join(lines) + "\n"


def traces(topology):
    found = dict(runner.TRACES["prbs"])
    for branch in all_branches(topology):
        found[f"i_{branch}"] = f"i({source(branch).lower()})"
        found[f"v_{branch}"] = f"v({net(branch)})"
    return found


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

def window(search):
    if search:
        return prbs.search_pattern(), prbs.SEARCH_PREAMBLE, prbs.SEARCH_COMPARED
    return prbs.pattern(), prbs.PREAMBLE, prbs.COMPARED


def branch_energies(waves, branches, search=False):
    """Energy per bit of each branch in pJ over the compared bits of analyse_prbs."""
    bits, preamble, compared = window(search)
    energies = {}
    for branch in branches:
        columns = (f"i_{branch}", f"v_{branch}")
        missing = [column for column in columns if column not in waves]
        if missing:
            raise BranchError(f"waveforms have no {', '.join(missing)}")
        single = {**waves, "i_vdd": waves[columns[0]], "vdd": waves[columns[1]]}
        try:
            energies[branch] = post.analyse_prbs(single, bits, preamble, compared).energy_pj
        except post.PostError as error:
            raise BranchError(f"branch {branch}: {error}") from None
    return energies


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

@dataclass
class Measurement:
    topology:    str
    corner:      object          # corners.Corner
    search:      bool
    devices:     dict[str, list[str]]
    energies:    dict[str, float]
    bench:       dict[str, float]     # normal deck's figures
    split:       dict[str, float]     # branch deck's figures
    cpu_seconds: float
    jobs:        int

    @property
    def total(self):
        return sum(self.energies.values())

    @property
    def difference(self):
        return (self.total / self.bench["prbs.energy_pj"] - 1) * 100


def measure(sizes, corner, folder, command, jobs=None, search=False):
    topology = netlist.topology(sizes)
    split = split_driver(netlist.render("swing_drv", sizes, command), topology)
    receiver_text = netlist.render("swing_rx", sizes, command)
    receiver_devices = check_receiver(receiver_text)

    # decks
    work = Path(folder) / "work"
    normal = runner.prepare("prbs", corner, [sizes], work / f"prbs_{corner.name}", command, search=search)
    deck = runner.prepare("prbs", corner, [sizes], work / f"branches_{corner.name}", command, search=search)
    (deck.folder / "cells.spice").write_text(split.text + "\n" + receiver_text)
    path = deck.folder / runner.DECK
    path.write_text(branch_deck(path.read_text(), topology, deck.name))

    # runs
    jobs = jobs or min(2, runner.cores())
    batch = runner.run([normal, deck], parallel=jobs)
    waves = runner.read_raw(deck.folder / "prbs_0.raw", traces(topology), deck)
    energies = branch_energies(waves, all_branches(topology), search)

    devices = {**split.devices, RECEIVER: receiver_devices}
    return Measurement(topology, corner, search, devices, energies, batch.outcomes[0][0].values,
                       batch.outcomes[1][0].values, batch.cpu_seconds, jobs)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def device_cell(names):
    if len(names) > 4:
        return f"{len(names)} devices on vdd"
    return ", ".join(names)


def report(result, sizes, sizes_path, name, command, revision):
    corner = result.corner
    _, preamble, compared = window(result.search)
    pattern = "48-bit search window of PRBS7" if result.search else "full PRBS7"
    chosen_by = sizes.get("source", {}).get("chosen_by", "not stated")
    bench = result.bench["prbs.energy_pj"]

    rows = []
    for branch in all_branches(result.topology):
        energy = result.energies[branch]
        rows.append(f"| {title(branch)} | {source(branch)} | "
                    f"{device_cell(result.devices[branch])} | {energy:.5f} | "
                    f"{energy / result.total * 100:.1f} |")

    checks = (("prbs.bit_errors", "bit errors", "{:.0f}"), ("prbs.delay_ps", "delay ps", "{:.1f}"),
              ("prbs.swing_min_v", "swing min V", "{:.4f}"), ("prbs.peak_v", "peak V", "{:.4f}"))
    figures = []
    for key, label, form in checks:
        values = [deck.get(key) for deck in (result.bench, result.split)]
        if None in values:
            raise BranchError(f"figure {key} is missing from a deck's outcome")
        figures.append(f"| {label} | {form.format(values[0])} | {form.format(values[1])} |")

    return "\n".join([
        f"<!-- generated by: {command} -- do not edit -->",
        "",
        f"# Energy by supply branch, run {name}",
        "",
        f"This report is generated in full by `{COMMAND}`.",
        "",
        f"- Command: `{command}`",
        f"- Commit: {revision}",
        f"- Sizes: `{sizes_path}` ({chosen_by}), driver {result.topology}, "
        f"receiver {sizes['receiver']['topology']}",
        f"- Corner: {corner.name} (process {corner.process}, {corner.temp:g} degC, vdd {corner.vdd:g} V, "
        f"wire_r {corner.wire_r}, wire_c {corner.wire_c})",
        f"- Bench: prbs, {pattern}, energy over the {compared} bits after a preamble of {preamble}",
        f"- Simulations: 2 decks, ngspice one thread each, {result.jobs} at once, "
        f"{result.cpu_seconds:.0f} s of CPU",
        "",
        "## 1. Energy per bit",
        "",
        "The branch deck is the prbs bench with each supply branch of the link on its own",
        "source at vdd. Named driver devices have every terminal on vdd, bulk included,",
        "moved to their branch's net, and the remaining driver devices stay on vdd as the",
        "driver logic. The input buffer has its own supply in both decks and is not counted,",
        f"and the receiver's branch includes the charge of the {benches.LOAD_FF} fF load on dout.",
        "Each branch's energy per bit is listed below.",
        "",
        "| Branch | Source | Devices | Energy pJ | Share % |",
        "|--------|--------|---------|-----------|---------|",
        *rows,
        "",
        "The sum of the branches is held against the normal bench below.",
        "",
        "| Figure | Value |",
        "|--------|-------|",
        f"| sum of branches pJ | {result.total:.5f} |",
        f"| normal bench energy_pj | {bench:.5f} |",
        f"| difference % | {result.difference:+.2f} |",
        "",
        "## 2. Link figures in both decks",
        "",
        "Splitting the supply must leave the link as it was, so the figures of both decks",
        "are listed below.",
        "",
        "| Figure | Normal bench | Branch deck |",
        "|--------|--------------|-------------|",
        *figures,
        "",
    ])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def corner_named(name):
    for corner in corners.signoff_set():
        if corner.name == name:
            return corner
    raise BranchError(f"no sign-off corner named {name}")


def parser():
    parse = argparse.ArgumentParser(prog=COMMAND, description="energy per bit by supply branch")
    parse.add_argument("sizes", help="sizes file of the link")
    parse.add_argument("--corner", default="tt", help="sign-off corner")
    parse.add_argument("--name", required=True, help="run folder under the runs folder")
    parse.add_argument("--runs", default=str(ROOT / "runs"), help="folder that holds the run folders")
    parse.add_argument("--jobs", type=int, default=None, help="decks at once (default: 2)")
    parse.add_argument("--search", action="store_true",
                       help="both decks in the 48-bit search form of the prbs bench")
    return parse


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    arguments = parser().parse_args(argv)
    command = shlex.join([*COMMAND.split(), *argv])
    # the commit is taken before the run, so that later edits are not credited to it
    revision = commit()
    try:
        sizes = netlist.load_sizes(arguments.sizes)
        corner = corner_named(arguments.corner)
        folder = Path(arguments.runs) / arguments.name
        result = measure(sizes, corner, folder, command, arguments.jobs, arguments.search)
        text = report(result, sizes, arguments.sizes, arguments.name, command, revision)
    except (BranchError, netlist.SizesError, runner.RunError, corners.CornerError) as error:
        print(f"branches: {error}", file=sys.stderr)
        return 1
    (folder / "report.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
