# ------------------------------------------------------------------------------
# waveplot.py    far-end wire waveforms of drivers by corner
# ------------------------------------------------------------------------------

import argparse
import shlex
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt

from misa_swing import prbs, runner

RAW     = "prbs_0.raw"
TRACES  = {"din": "v(din)", "wire_in": "v(wire_in)"}
CORNERS = "ss_m40_typ,ff_125_typ"
BITS    = "8:40"
SIZE_IN = (8.0, 5.0)
DPI     = 100
# ngspice time points carry rounding error, so a sample this close to a bit
# boundary is counted as on it
EDGE_TOLERANCE_NS = 1e-6


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

def run_argument(text):
    label, sign, folder = text.partition("=")
    label, folder = label.strip(), folder.strip()
    if not sign or not label or not folder:
        raise argparse.ArgumentTypeError(f"'{text}' is not LABEL=RUNFOLDER")
    return label, Path(folder)


def corner_argument(text):
    names = [name.strip() for name in text.split(",")]
    if not all(names):
        raise argparse.ArgumentTypeError(f"'{text}' has an empty corner name")
    if len(set(names)) != len(names):
        raise argparse.ArgumentTypeError(f"'{text}' names a corner twice")
    return names


def bits_argument(text):
    first, sign, last = text.partition(":")
    try:
        first, last = int(first), int(last)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not FIRST:LAST") from None
    count = len(prbs.pattern())
    if not sign or not 0 <= first < last <= count:
        raise argparse.ArgumentTypeError(f"'{text}' must satisfy 0 <= FIRST < LAST <= {count}")
    return first, last


def parser():
    top = argparse.ArgumentParser(prog="python -m misa_swing.waveplot",
                                  description="Far-end wire waveforms of the prbs bench by corner")
    top.add_argument("--out", required=True, help="PNG file to write")
    top.add_argument("--corners", type=corner_argument, default=CORNERS,
                     help=f"comma-separated corners, one panel each (default: {CORNERS})")
    top.add_argument("--bits", type=bits_argument, default=BITS,
                     help=f"window from the start of bit FIRST to the start of bit LAST (default: {BITS})")
    top.add_argument("runs", nargs="+", type=run_argument, metavar="LABEL=RUNFOLDER",
                     help="legend label and run folder written by misa-swing verify")
    return top


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def bit_time_ns(index):
    return prbs.START_NS + index * prbs.BIT_NS


def cut(waves, first, last):
    if last <= first:
        raise PlotError(f"bit window {first}:{last} is empty")
    start, end = bit_time_ns(first), bit_time_ns(last)
    time_ns = waves["time"] * 1e9
    kept = (time_ns >= start - EDGE_TOLERANCE_NS) & (time_ns <= end + EDGE_TOLERANCE_NS)
    return {name: values[kept] for name, values in waves.items()}


def raw_path(folder, corner):
    # a run folder of misa-swing verify keeps its decks under work/
    work = folder / "work" if (folder / "work").is_dir() else folder
    return work / f"prbs_{corner}" / RAW


def read_raw(path):
    try:
        return runner.raw_waves(path, TRACES)
    except runner.RawError as error:
        raise PlotError(f"{path.parent}: {error}") from None


def load(runs, corners, bits):
    labels = [label for label, _ in runs]
    repeated = sorted({label for label in labels if labels.count(label) > 1})
    if repeated:
        raise PlotError(f"label {', '.join(repeated)} is given twice")

    paths = {}
    for label, folder in runs:
        if not folder.is_dir():
            raise PlotError(f"{label}: run folder {folder} does not exist")
        for corner in corners:
            path = raw_path(folder, corner)
            if not path.parent.is_dir():
                raise PlotError(f"{label}: run folder {folder} has no corner folder {path.parent.name}")
            if not path.is_file():
                raise PlotError(f"{label}: raw file {path} is missing")
            paths[label, corner] = path

    first, last = bits
    waves = {}
    for (label, corner), path in paths.items():
        whole = read_raw(path)
        end_ns = whole["time"][-1] * 1e9
        if end_ns < bit_time_ns(last) - EDGE_TOLERANCE_NS:
            raise PlotError(f"{label}: raw file {path} ends at {end_ns:g} ns, "
                            f"before bit {last} at {bit_time_ns(last):g} ns")
        waves[label, corner] = cut(whole, first, last)
    return waves


# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

def note(command, labels, corners, bits):
    first, last = bits
    return (f"V(wire_in) of {', '.join(labels)} at {', '.join(corners)}, bits {first} to {last}\n"
            f"made by: {command}\n")


def draw(waves, labels, corners, bits, out, text):
    first, last = bits
    figure, panels = plt.subplots(len(corners), 1, figsize=SIZE_IN, sharex=True, sharey=True,
                                  squeeze=False)

    backs = []
    for panel, corner in zip(panels[:, 0], corners):
        # A twin axis is drawn over its parent, so the wire axis is raised and
        # made transparent to keep din behind the wire traces.
        behind = panel.twinx()
        if backs:
            behind.sharey(backs[0])
        reference = waves[labels[0], corner]
        behind.plot(reference["time"] * 1e9, reference["din"], color="0.75", linewidth=0.6,
                    label=f"din ({labels[0]})")
        behind.set_ylabel("din (V)", fontsize=8, color="0.5")
        behind.tick_params(labelsize=7, colors="0.5")
        panel.set_zorder(behind.get_zorder() + 1)
        panel.patch.set_visible(False)
        backs.append(behind)

        for label in labels:
            wave = waves[label, corner]
            panel.plot(wave["time"] * 1e9, wave["wire_in"], linewidth=1.0, label=label)
        panel.set_title(f"corner {corner}", fontsize=9)
        panel.set_ylabel("V(wire_in) (V)", fontsize=8)
        panel.tick_params(labelsize=7)
        panel.grid(True, linewidth=0.3, alpha=0.5)
        panel.set_xlim(bit_time_ns(first), bit_time_ns(last))

    top = panels[0, 0]
    lines, names = top.get_legend_handles_labels()
    grey, grey_name = backs[0].get_legend_handles_labels()
    top.legend(lines + grey, names + grey_name, loc="upper right", fontsize=7,
               ncol=len(labels) + 1, framealpha=0.9)
    panels[-1, 0].set_xlabel("time (ns)", fontsize=8)
    figure.tight_layout()

    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=DPI, metadata={"Description": text})
    plt.close(figure)


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def plot(runs, corners, bits, out, command):
    labels = [label for label, _ in runs]
    waves = load(runs, corners, bits)
    text = note(command, labels, corners, bits)
    draw(waves, labels, corners, bits, Path(out), text)
    return text


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    arguments = parser().parse_args(argv)
    command = shlex.join(["python", "-m", "misa_swing.waveplot", *argv])
    out = Path(arguments.out)
    try:
        if out.suffix.lower() != ".png":
            raise PlotError(f"output {out} must end in .png")
        text = plot(arguments.runs, arguments.corners, arguments.bits, out, command)
    except PlotError as error:
        print(f"misa_swing.waveplot: {error}", file=sys.stderr)
        return 2
    out.with_suffix(".txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
