# ------------------------------------------------------------------------------
# benches.py    bench decks rendered from templates
# ------------------------------------------------------------------------------

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from misa_swing import netlist, post, prbs

# input buffer and output load of every bench
BUFFER = {"wn1": 1.0, "wp1": 2.0, "wn2": 2.0, "wp2": 4.0}
LOAD_FF = 20
BENCHES = ("prbs", "hold", "idle", "psrr")

# printed by the idle bench, currents in uA, levels in V
IDLE_FIGURES = ("current_ua", "hold_errors", "current_high_ua", "current_low_ua",
                "rx_current_high_ua", "rx_current_low_ua", "drv_current_high_ua",
                "drv_current_low_ua", "wire_high_v", "wire_low_v")

# Drawn benches run the extracted swing_link, which the tool cannot build,
# so they are sign-off decks only.
DRAWN_BENCHES = ("prbs_drawn", "psrr_drawn")

# Benches that run a transient
TRANSIENT_BENCHES = ("prbs", "hold", "psrr")

# Maximum step of every transient, in either form. Without one, ngspice
# limits the step to TSTEP (2 ps here), and the grd_kick driver then stalls
# ngspice at ss_cold.
MAX_STEP_PS = 20

# linear solver line of every deck
SOLVER = re.compile(r"\.options\s+klu", re.IGNORECASE)
SHUNT_OHM = "1e14"
SHUNT = re.compile(rf"\.options\s+rshunt\s*=\s*{re.escape(SHUNT_OHM)}", re.IGNORECASE)

# Benches with a shorter search form, which takes the same step
SEARCH_BENCHES = ("prbs", "psrr")

# Receiver end of the drawn wire in the extracted swing_link, the gate node
# of XMNS, the receiver's wire-gated set device. Magic names the pieces of
# net wire by layout order, so check this after every change to the layout.
FAR_NODE = "wire__label0xt17"


# SPICE number with an optional scale suffix, and the suffixes in ps
SPICE_NUMBER = re.compile(r"^(\d+(?:\.\d*)?|\.\d+)(?:e([+-]?\d+))?(meg|[fpnumk])?s?$", re.IGNORECASE)
SCALE_PS = {None: 1e12, "f": 1e-3, "p": 1.0, "n": 1e3, "u": 1e6, "m": 1e9, "k": 1e15, "meg": 1e18}


class BenchError(Exception):
    pass


@dataclass
class ToolForm:
    """Set-up lines and candidates of a deck that the tool runs itself."""
    setup: list[str]
    candidates: list[dict[str, float]] = field(default_factory=lambda: [{}])


def stop_ns(bit_count):
    return f"{prbs.START_NS + (bit_count + 4) * prbs.BIT_NS:g}"


# ------------------------------------------------------------------------------
# Maximum step check
# ------------------------------------------------------------------------------

def picoseconds(text):
    match = SPICE_NUMBER.match(text)
    if not match:
        return None
    mantissa, exponent, suffix = match.groups()
    value = float(mantissa) * 10 ** int(exponent or 0)
    return value * SCALE_PS[suffix.lower() if suffix else None]


def check_max_step(text, where, transient=True):
    """Every tran line of a deck is `tran TSTEP TSTOP 0 MAX_STEP_PS p`.

    Returns the count of tran lines. A deck of a transient bench without one
    fails, as does a tran line that does not parse.
    """
    count = 0
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].lower() not in ("tran", ".tran"):
            continue
        count += 1
        at = f"{where}, line {number}"
        times = [picoseconds(word) for word in words[1:]]
        if len(words) not in (3, 5) or None in times:
            raise BenchError(f"{at}: garbled tran line '{line.strip()}'")
        if len(words) == 3:
            raise BenchError(f"{at}: '{line.strip()}' has no maximum step, {MAX_STEP_PS} ps expected")
        if times[2] != 0:
            raise BenchError(f"{at}: '{line.strip()}' starts its output at {words[3]}, not at 0")
        if abs(times[3] - MAX_STEP_PS) > 1e-9 * MAX_STEP_PS:
            raise BenchError(f"{at}: '{line.strip()}' has a maximum step of {times[3]:g} ps, "
                             f"{MAX_STEP_PS} ps expected")
    if transient and not count:
        raise BenchError(f"{where}: no tran line, and the bench runs a transient")
    return count


# ------------------------------------------------------------------------------
# Rendering
# ------------------------------------------------------------------------------

def check_solver(text, where):
    """Every deck sets KLU and the node shunts once, so search, verify and sign-off solve alike."""
    lines = [line.strip() for line in text.splitlines()]
    count = sum(1 for line in lines if SOLVER.fullmatch(line))
    if count != 1:
        raise BenchError(f"{where}: {count} '.options klu' lines, exactly one expected")
    count = sum(1 for line in lines if SHUNT.fullmatch(line))
    if count != 1:
        raise BenchError(f"{where}: {count} '.options rshunt={SHUNT_OHM}' lines, exactly one expected")


def render(bench, command, tool=None, search=False):
    text = fill(bench, command, tool, search)
    form = "search" if search else "tool" if tool is not None else "sign-off"
    check_max_step(text, f"{bench} deck, {form} form",
                   transient=bench.removesuffix("_drawn") in TRANSIENT_BENCHES)
    check_solver(text, f"{bench} deck, {form} form")
    return text


def fill(bench, command, tool, search):
    drawn = bench in DRAWN_BENCHES
    if drawn:
        if tool is not None:
            raise ValueError(f"bench '{bench}' runs on the extracted swing_link, which the tool does not build")
        bench = bench.removesuffix("_drawn")
    elif bench not in BENCHES:
        raise ValueError(f"unknown bench '{bench}', expected one of {', '.join(BENCHES + DRAWN_BENCHES)}")
    if search and (drawn or bench not in SEARCH_BENCHES):
        raise ValueError(f"bench '{bench}' has no search form, only {', '.join(SEARCH_BENCHES)} have")
    if search and tool is None:
        raise ValueError(f"the search form of bench '{bench}' is a tool deck only")
    template = netlist.environment().get_template(f"{bench}.sp.j2")
    common = {
        "header": f"* generated by: {command} -- do not edit",
        "buffer": BUFFER,
        "load_ff": LOAD_FF,
        "tool": tool is not None,
        "setup": tool.setup if tool else [],
        "candidates": tool.candidates if tool else [{}],
        "drawn": drawn,
        "far_node": FAR_NODE,
        "search": search,
        "max_step_ps": MAX_STEP_PS,
    }

    if bench == "prbs":
        bits = prbs.search_pattern() if search else prbs.pattern()
        return template.render(
            **common, rate=f"{1 / prbs.BIT_NS:g}", bits=len(bits), start_ns=prbs.START_NS,
            pwl=prbs.pwl_text(prbs.pwl(bits)), stop_ns=stop_ns(len(bits)),
        )

    if bench == "hold":
        links = []
        for case in post.HOLD_CASES:
            bits = post.hold_bits(case.initial, case.pulse)
            links.append({"suffix": case.node, "about": case.about,
                          "pwl": prbs.pwl_text(prbs.pwl(bits, initial=case.initial)),
                          "bits": len(bits)})
        if len({link["bits"] for link in links}) != 1:
            raise ValueError("the hold cases differ in length, and the deck has one stop time")
        return template.render(**common, body=post.HOLD_BITS, links=links,
                               stop_ns=stop_ns(links[0]["bits"]))

    if bench == "idle":
        return template.render(**common, figures=IDLE_FIGURES)

    if bench == "psrr":
        bits = post.psrr_step_bits() if search else post.psrr_bits()
        links = post.PSRR_STEP_LINKS if search else post.PSRR_LINKS
        timing = post.PsrrTiming()
        return template.render(
            **common, links=links, ripple=not search, bits=len(bits), start_ns=prbs.START_NS,
            pwl=prbs.pwl_text(prbs.pwl(bits)), stop_ns=stop_ns(len(bits)),
            step_mv=f"{post.STEP_V * 1e3:g}", step_v=f"{post.STEP_V:g}",
            edge_ps=f"{post.STEP_EDGE_NS * 1e3:g}",
            step_ns=f"{timing.step_ns:g}", step_end_ns=f"{timing.step_ns + post.STEP_EDGE_NS:g}",
            ripple_mhz=f"{post.RIPPLE_MHZ:g}", ripple_pp_mv=f"{2 * post.RIPPLE_V * 1e3:g}",
            ripple_v=f"{post.RIPPLE_V:g}", ripple_ns=f"{timing.ripple_ns:g}",
        )

    return template.render(**common)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m misa_swing.benches OUTDIR", file=sys.stderr)
        return 2
    outdir = Path(argv[0])
    outdir.mkdir(parents=True, exist_ok=True)
    command = f"python3 -m misa_swing.benches {argv[0]}"
    for bench in BENCHES + DRAWN_BENCHES:
        (outdir / f"{bench}.sp").write_text(render(bench, command))
    return 0


if __name__ == "__main__":
    sys.exit(main())
