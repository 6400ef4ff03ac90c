# ------------------------------------------------------------------------------
# post.py    figures of the prbs, hold and psrr benches
# ------------------------------------------------------------------------------

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from misa_swing import prbs


class PostError(Exception):
    pass


COLUMNS = ("time", "din", "dout", "wire_in", "i_vdd", "vdd")

# A link that loses edges pairs din edges with far later dout edges, so the
# sampling latency is held to this many bits, which the decks leave room for.
LATENCY_BITS = 3


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

def read_waves(path, columns=COLUMNS, headers=None):
    # wrdata with wr_singlescale and wr_vecnames: one header line, then numbers
    path = Path(path)
    if not path.is_file():
        raise PostError(f"waveform file {path} not found")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise PostError(f"waveform file {path} holds no data")
    if headers is not None:
        names = lines[0].split()
        if len(names) != len(headers) or any(name not in allowed for name, allowed in zip(names, headers)):
            raise PostError(f"{path}: columns {' '.join(names)} are not those of the deck")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise PostError(f"{path} line {number}: {len(fields)} fields, expected {len(columns)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise PostError(f"{path} line {number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path} holds a value that is not a finite number")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PostError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(columns)}


def crossings(time, value, level):
    above = value > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        v0, v1 = value[index], value[index + 1]
        t0, t1 = time[index], time[index + 1]
        when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        found.append((when, 1 if v1 > v0 else -1))
    return found


def sample(time, value, when):
    if when < time[0] or when > time[-1]:
        raise PostError(f"sample at {when * 1e9:.3f} ns lies outside the run")
    return float(np.interp(when, time, value))


# ------------------------------------------------------------------------------
# Edges and delays
# ------------------------------------------------------------------------------

def input_edges(waves, bits, start_ns, bit_ns, initial, half):
    # din must follow the pattern edge for edge, else the file is not this bench's
    edges = crossings(waves["time"], waves["din"], half)
    nominal = []
    level = initial
    for index, bit in enumerate(bits):
        if bit != level:
            nominal.append(((start_ns + index * bit_ns) * 1e-9, 1 if bit else -1, index))
            level = bit
    if len(edges) != len(nominal):
        raise PostError(f"din has {len(edges)} edges where the pattern has {len(nominal)}")
    for (when, sense), (expected, expected_sense, index) in zip(edges, nominal):
        if sense != expected_sense or abs(when - expected) > 0.5 * bit_ns * 1e-9:
            raise PostError(f"din edge at {when * 1e9:.3f} ns does not match bit {index}")
    offset = float(np.median([when - expected for (when, _), (expected, _, _) in zip(edges, nominal)]))
    return edges, [index for _, _, index in nominal], offset


def edge_delays(waves, edges, half):
    # each din edge pairs with the first later dout edge of the same sense;
    # a missing one counts to the end of the run, so a lost edge reads long
    outputs = crossings(waves["time"], waves["dout"], half)
    end = waves["time"][-1]
    delays = []
    for when, sense in edges:
        later = [t for t, s in outputs if s == sense and t > when]
        delays.append((later[0] - when, True) if later else (end - when, False))
    return delays


def wire_delays(time, wire, edges, ends):
    # Each din edge is timed to wire_in crossing halfway between its levels at
    # the edge and at the bit end, so the figure holds however small the swing.
    # An edge that the wire does not follow within the bit reads infinite.
    delays = []
    for (when, sense), end in zip(edges, ends):
        before, after = sample(time, wire, when), sample(time, wire, end)
        if (after - before) * sense <= 0:
            delays.append(math.inf)
            continue
        inside = (time > when) & (time < end)
        grid = np.concatenate(([when], time[inside], [end]))
        values = np.concatenate(([before], wire[inside], [after]))
        found = [t for t, s in crossings(grid, values, (before + after) / 2) if s == sense]
        delays.append(found[0] - when if found else math.inf)
    return delays


def sampling_latency(edges, delays, first_compared, period):
    # median delay of the preamble's edges, else of every edge found
    preamble = [d for (when, _), (d, found) in zip(edges, delays) if found and when < first_compared]
    found = [d for d, ok in delays if ok]
    if preamble:
        latency = float(np.median(preamble))
    elif found:
        latency = float(np.median(found))
    else:
        latency = 0.0
    return min(latency, LATENCY_BITS * period)


def sampling_time(index, offset, latency, start_ns, bit_ns):
    # dout is read mid-bit, one latency after the bit's din edge
    period = bit_ns * 1e-9
    return start_ns * 1e-9 + index * period + offset + latency + period / 2


# ------------------------------------------------------------------------------
# PRBS bench
# ------------------------------------------------------------------------------

@dataclass
class PrbsFigures:
    bit_errors: int
    bits_checked: int
    rate_gbps: float
    swing_min_v: float
    swing_max_v: float
    delay_ps: float
    energy_pj: float
    latency_ps: float
    dout_edges: int
    edges_lost: int
    wire_delay_ps: float
    wire_edges_lost: int
    peak_v: float
    long_high_v: float
    long_low_v: float

    @property
    def switching(self):
        return self.dout_edges > 0

    def lines(self):
        return [
            f"bit_errors = {self.bit_errors}",
            f"bits_checked = {self.bits_checked}",
            f"rate_gbps = {self.rate_gbps:.6g}",
            f"swing_min_v = {self.swing_min_v:.6g}",
            f"swing_max_v = {self.swing_max_v:.6g}",
            f"delay_ps = {self.delay_ps:.6g}",
            f"energy_pj = {self.energy_pj:.6g}",
            f"latency_ps = {self.latency_ps:.6g}",
            f"edges_lost = {self.edges_lost}",
            f"peak_v = {self.peak_v:.6g}",
            f"long_high_v = {self.long_high_v:.6g}",
            f"long_low_v = {self.long_low_v:.6g}",
        ]


def longest_runs(bits, first, stop):
    """Last bit of the longest run of each level that ends among bits first..stop-1."""
    found, length = {}, 0
    for index, bit in enumerate(bits[:stop]):
        length = length + 1 if index and bits[index - 1] == bit else 1
        ends = index + 1 == len(bits) or bits[index + 1] != bit
        if ends and index >= first and length > found.get(bit, (0, -1))[0]:
            found[bit] = (length, index)
    if set(found) != {0, 1}:
        raise PostError("compared bits hold only one level")
    return found[1][1], found[0][1]


def analyse_prbs(waves, bits=None, preamble=prbs.PREAMBLE, compared=prbs.COMPARED,
                 start_ns=prbs.START_NS, bit_ns=prbs.BIT_NS):
    bits = prbs.pattern() if bits is None else bits
    if len(bits) < preamble + compared:
        raise PostError("pattern shorter than preamble and compared bits")
    missing = [name for name in COLUMNS if name not in waves]
    if missing:
        raise PostError(f"waveforms have no {', '.join(missing)}")
    time = waves["time"]
    vdd = float(np.median(waves["vdd"]))
    if vdd <= 0:
        raise PostError("vdd is not positive")
    half = vdd / 2
    period = bit_ns * 1e-9

    edges, starts, offset = input_edges(waves, bits, start_ns, bit_ns, 0, half)
    delays = edge_delays(waves, edges, half)
    first_compared = (start_ns + preamble * bit_ns) * 1e-9 + offset
    latency = sampling_latency(edges, delays, first_compared, period)

    # bits sampled at dout, wire levels at bit ends
    errors, highs, lows = 0, [], []
    for index in range(preamble, preamble + compared):
        level = sample(time, waves["dout"], sampling_time(index, offset, latency, start_ns, bit_ns)) > half
        errors += int(level != bool(bits[index]))
        wire = sample(time, waves["wire_in"], start_ns * 1e-9 + index * period + offset + period)
        (highs if bits[index] else lows).append(wire)
    if not highs or not lows:
        raise PostError("compared bits hold only one level")

    # wire delay over the whole pattern, to the same bit ends
    ends = [start_ns * 1e-9 + index * period + offset + period for index in starts]
    wire = wire_delays(time, waves["wire_in"], edges, ends)

    # energy over the compared bits
    stop = first_compared + compared * period
    if stop > time[-1]:
        raise PostError("run ends before the last compared bit")
    window = (time >= first_compared) & (time <= stop)
    grid = np.concatenate(([first_compared], time[window], [stop]))
    power = -np.interp(grid, time, waves["i_vdd"]) * np.interp(grid, time, waves["vdd"])
    energy = float(np.trapezoid(power, grid)) / compared

    # wire peak over the compared bits, and its levels at the end of the longest runs
    peak = float(np.max(np.interp(grid, time, waves["wire_in"])))
    long_high, long_low = (
        sample(time, waves["wire_in"], start_ns * 1e-9 + (index + 1) * period + offset)
        for index in longest_runs(bits, preamble, preamble + compared))

    return PrbsFigures(
        bit_errors=errors,
        bits_checked=compared,
        rate_gbps=1.0 / bit_ns,
        swing_min_v=min(highs) - max(lows),
        swing_max_v=max(highs) - min(lows),
        delay_ps=max(d for d, _ in delays) * 1e12,
        energy_pj=energy * 1e12,
        latency_ps=latency * 1e12,
        dout_edges=len(crossings(time, waves["dout"], half)),
        edges_lost=sum(1 for _, found in delays if not found),
        wire_delay_ps=max(wire) * 1e12,
        wire_edges_lost=sum(1 for delay in wire if math.isinf(delay)),
        peak_v=peak,
        long_high_v=float(long_high),
        long_low_v=float(long_low),
    )


# ------------------------------------------------------------------------------
# Hold bench
# ------------------------------------------------------------------------------

HOLD_BITS = 32


@dataclass(frozen=True)
class HoldCase:
    name:    str          # column suffix, din_NAME and dout_NAME
    node:    str          # node suffix in the deck, din_NODE and dout_NODE
    initial: int          # din level held from the operating point
    pulse:   bool         # one bit of the other level, then the held level again
    about:   str


HOLD_CASES = (
    HoldCase("high",      "h",  1, False, "held high"),
    HoldCase("low",       "l",  0, False, "held low"),
    HoldCase("high_zero", "hz", 1, True,  "held high, one 0 bit, high again"),
    HoldCase("low_one",   "lo", 0, True,  "held low, one 1 bit, low again"),
)
HOLD_COLUMNS = ("time", *(f"{kind}_{case.name}" for case in HOLD_CASES for kind in ("din", "dout")),
                "vdd")


def hold_bits(initial, pulse=False):
    # one bit against the held level, then PRBS7 or the held level
    body = [initial] * HOLD_BITS if pulse else prbs.prbs7(HOLD_BITS)
    return [1 - initial] + body


@dataclass
class HoldFigures:
    first_bit_errors:      int      # every case
    first_delay_ps:        float    # first edge, worst of every case
    first_edges_lost:      int
    pulse_bit_errors:      int      # the two pulse cases
    pulse_delay_ps:        float    # first edge, worse of the pulse cases
    pulse_return_delay_ps: float    # edge back to the held level
    pulse_edges_lost:      int
    return_edges_lost:     int

    def lines(self):
        return [
            f"first_bit_errors = {self.first_bit_errors}",
            f"first_delay_ps = {self.first_delay_ps:.6g}",
            f"pulse_bit_errors = {self.pulse_bit_errors}",
            f"pulse_delay_ps = {self.pulse_delay_ps:.6g}",
            f"pulse_return_delay_ps = {self.pulse_return_delay_ps:.6g}",
        ]


@dataclass
class CaseResult:
    case:   HoldCase
    errors: int
    delays: list          # (delay in s, found) per din edge


def hold_case(waves, case, half, start_ns, bit_ns):
    time = waves["time"]
    period = bit_ns * 1e-9
    bits = hold_bits(case.initial, case.pulse)
    copy = {"time": time, "din": waves[f"din_{case.name}"], "dout": waves[f"dout_{case.name}"]}
    edges, _, offset = input_edges(copy, bits, start_ns, bit_ns, case.initial, half)
    delays = edge_delays(copy, edges, half)
    found = [delay for delay, ok in delays if ok]
    latency = min(float(np.median(found)) if found else 0.0, LATENCY_BITS * period)
    errors = 0
    for index, bit in enumerate(bits):
        when = start_ns * 1e-9 + index * period + offset + latency + period / 2
        if when > time[-1]:
            raise PostError(f"run ends before the last bit of the {case.name} case")
        errors += int((sample(time, copy["dout"], when) > half) != bool(bit))
    return CaseResult(case, errors, delays)


def analyse_hold(waves, start_ns=prbs.START_NS, bit_ns=prbs.BIT_NS):
    vdd = float(np.median(waves["vdd"]))
    if vdd <= 0:
        raise PostError("vdd is not positive")
    results = [hold_case(waves, case, vdd / 2, start_ns, bit_ns) for case in HOLD_CASES]
    pulses = [result for result in results if result.case.pulse]
    return HoldFigures(
        first_bit_errors=sum(result.errors for result in results),
        first_delay_ps=max(result.delays[0][0] for result in results) * 1e12,
        first_edges_lost=sum(int(not result.delays[0][1]) for result in results),
        pulse_bit_errors=sum(result.errors for result in pulses),
        pulse_delay_ps=max(result.delays[0][0] for result in pulses) * 1e12,
        pulse_return_delay_ps=max(result.delays[1][0] for result in pulses) * 1e12,
        pulse_edges_lost=sum(int(not result.delays[0][1]) for result in pulses),
        return_edges_lost=sum(int(not result.delays[1][1]) for result in pulses),
    )


# ------------------------------------------------------------------------------
# Supply attenuation bench
# ------------------------------------------------------------------------------

PSRR_LINKS = ("ref", "up", "down", "rip")
PSRR_STEP_LINKS = ("ref", "up", "down")
PSRR_DISTURBED = ("up", "down", "rip")
PSRR_COLUMNS = ("time", "din", *(f"wire_{link}" for link in PSRR_LINKS),
                *(f"vdd_{link}" for link in PSRR_LINKS), *(f"dout_{link}" for link in PSRR_LINKS))
STEP_V = 0.1
STEP_EDGE_NS = 0.1
STEP_BITS = 32
RIPPLE_V = 0.05          # amplitude, 100 mV peak to peak
RIPPLE_MHZ = 100.0
RIPPLE_BITS = 64

# The disturbance must be in the deck as defined, so each applied vdd is
# held to its nominal form at every sampling instant within this.
SUPPLY_TOLERANCE_V = 2e-3

# dout edge thresholds, as fractions of the link's own vdd
DOUT_LOW = 0.3
DOUT_HIGH = 0.7


@dataclass
class PsrrTiming:
    # the step falls mid-bit, away from the data edges, after the preamble
    step_ns: float = prbs.START_NS + (prbs.PREAMBLE + 0.5) * prbs.BIT_NS
    ripple_ns: float = prbs.START_NS + prbs.PREAMBLE * prbs.BIT_NS


def psrr_bits():
    return prbs.prbs7(prbs.PREAMBLE + RIPPLE_BITS + 2)


def psrr_step_bits():
    # the sign-off pattern cut after the step's sampled bits
    return prbs.prbs7(prbs.PREAMBLE + STEP_BITS + 2)


@dataclass
class PsrrFigures:
    step_coeff: float
    step_up_coeff: float
    step_down_coeff: float
    ripple_coeff: float
    sample_times: list

    def lines(self):
        return [
            f"step_coeff = {self.step_coeff:.6g}",
            f"step_up_coeff = {self.step_up_coeff:.6g}",
            f"step_down_coeff = {self.step_down_coeff:.6g}",
            f"ripple_coeff = {self.ripple_coeff:.6g}",
        ]


def bit_ends(after, count, offset, bits, start_ns, bit_ns):
    # sampling instants of the prbs bench, the first count bit ends after a time
    ends = [(start_ns + (index + 1) * bit_ns) * 1e-9 + offset for index in range(len(bits))]
    chosen = [when for when in ends if when > after][:count]
    if len(chosen) < count:
        raise PostError(f"the pattern holds {len(chosen)} bit ends after "
                        f"{after * 1e9:.3f} ns, {count} are needed")
    return chosen


@dataclass
class PsrrStepFigures:
    step_coeff: float
    step_up_coeff: float
    step_down_coeff: float

    def lines(self):
        return [
            f"step_coeff = {self.step_coeff:.6g}",
            f"step_up_coeff = {self.step_up_coeff:.6g}",
            f"step_down_coeff = {self.step_down_coeff:.6g}",
        ]


def reference_offset(waves, bits, start_ns, bit_ns):
    vdd = float(np.median(waves["vdd_ref"]))
    if vdd <= 0:
        raise PostError("vdd_ref is not positive")
    _, _, offset = input_edges(waves, bits, start_ns, bit_ns, 0, vdd / 2)
    return offset


def change(waves, name, times):
    time = waves["time"]
    return np.array([sample(time, waves[name], when) - sample(time, waves["wire_ref"], when)
                     for when in times])


def check_supply(waves, name, times, expected):
    time = waves["time"]
    applied = np.array([sample(time, waves[name], when) - sample(time, waves["vdd_ref"], when)
                        for when in times])
    worst = float(np.max(np.abs(applied - expected)))
    if worst > SUPPLY_TOLERANCE_V:
        raise PostError(f"{name} is {worst * 1e3:.1f} mV off its defined disturbance")


def step_coeffs(waves, bits, timing, offset, start_ns, bit_ns):
    step_after = (timing.step_ns + STEP_EDGE_NS) * 1e-9
    times = bit_ends(step_after, STEP_BITS, offset, bits, start_ns, bit_ns)
    check_supply(waves, "vdd_up", times, STEP_V)
    check_supply(waves, "vdd_down", times, -STEP_V)
    up = float(np.max(np.abs(change(waves, "wire_up", times)))) / STEP_V
    down = float(np.max(np.abs(change(waves, "wire_down", times)))) / STEP_V
    return up, down


def analyse_psrr(waves, bits=None, timing=None, start_ns=prbs.START_NS, bit_ns=prbs.BIT_NS):
    bits = psrr_bits() if bits is None else bits
    timing = PsrrTiming() if timing is None else timing
    offset = reference_offset(waves, bits, start_ns, bit_ns)
    up, down = step_coeffs(waves, bits, timing, offset, start_ns, bit_ns)

    ripple_times = bit_ends(timing.ripple_ns * 1e-9, RIPPLE_BITS, offset, bits, start_ns, bit_ns)
    phase = 2 * np.pi * RIPPLE_MHZ * 1e6 * (np.array(ripple_times) - timing.ripple_ns * 1e-9)
    check_supply(waves, "vdd_rip", ripple_times, RIPPLE_V * np.sin(phase))
    ripple = float(np.max(np.abs(change(waves, "wire_rip", ripple_times)))) / RIPPLE_V
    return PsrrFigures(
        step_coeff=max(up, down), step_up_coeff=up, step_down_coeff=down,
        ripple_coeff=ripple, sample_times=ripple_times,
    )


def analyse_psrr_step(waves, bits=None, timing=None, start_ns=prbs.START_NS, bit_ns=prbs.BIT_NS):
    bits = psrr_step_bits() if bits is None else bits
    timing = PsrrTiming() if timing is None else timing
    offset = reference_offset(waves, bits, start_ns, bit_ns)
    up, down = step_coeffs(waves, bits, timing, offset, start_ns, bit_ns)
    return PsrrStepFigures(step_coeff=max(up, down), step_up_coeff=up, step_down_coeff=down)


# ------------------------------------------------------------------------------
# Receiver output under supply disturbance
# ------------------------------------------------------------------------------

@dataclass
class LinkOutput:
    bit_errors: int
    bits_checked: int
    din_edges: int
    dout_edges: int

    @property
    def extra_edges(self):
        return abs(self.dout_edges - self.din_edges)


@dataclass
class PsrrSignoffFigures:
    supply: PsrrFigures
    outputs: dict         # LinkOutput by link

    @property
    def disturbed_bit_errors(self):
        return max(self.outputs[link].bit_errors for link in PSRR_DISTURBED)

    @property
    def disturbed_extra_edges(self):
        return max(self.outputs[link].extra_edges for link in PSRR_DISTURBED)

    def lines(self):
        lines = self.supply.lines()
        reference = self.outputs["ref"]
        lines += [f"bits_checked = {reference.bits_checked}", f"din_edges = {reference.din_edges}"]
        for link in PSRR_LINKS:
            output = self.outputs[link]
            lines += [
                f"{link}_bit_errors = {output.bit_errors}",
                f"{link}_dout_edges = {output.dout_edges}",
                f"{link}_extra_edges = {output.extra_edges}",
            ]
        lines += [
            f"disturbed_bit_errors = {self.disturbed_bit_errors}",
            f"disturbed_extra_edges = {self.disturbed_extra_edges}",
        ]
        return lines


def logic_edges(time, level, low=DOUT_LOW, high=DOUT_HIGH):
    """Times at which level passes to the far threshold from the other one.

    A glitch or slow ramp across mid-rail counts once, and a level that
    stays between the thresholds adds no edge.
    """
    marks = np.where(level >= high, 1, np.where(level <= low, -1, 0))
    held = np.nonzero(marks)[0]
    if not len(held):
        return []
    states = marks[held]
    changed = np.nonzero(states[1:] != states[:-1])[0] + 1
    return [(float(time[held[index]]), int(states[index])) for index in changed]


def link_output(waves, link, bits, preamble=prbs.PREAMBLE, start_ns=prbs.START_NS, bit_ns=prbs.BIT_NS):
    """Bit errors and edges of one link's dout, over the bits after the preamble.

    dout is read as a fraction of the link's own vdd. Bits are sampled as the
    prbs bench samples them. dout edges are counted between the sampling
    instants of the last preamble bit and the last bit, and din edges over
    the same span one latency earlier, so a link that follows din exactly
    gives as many of each.
    """
    names = ("time", "din", "vdd_ref", f"dout_{link}", f"vdd_{link}")
    missing = [name for name in names if name not in waves]
    if missing:
        raise PostError(f"waveforms have no {', '.join(missing)}")
    compared = min(prbs.COMPARED, len(bits) - preamble)
    if preamble < 1 or compared < 1:
        raise PostError(f"a pattern of {len(bits)} bits holds no compared bit after {preamble} preamble bits")
    time = waves["time"]
    vdd = waves[f"vdd_{link}"]
    if np.any(vdd <= 0):
        raise PostError(f"vdd_{link} is not positive")
    level = waves[f"dout_{link}"] / vdd
    period = bit_ns * 1e-9

    reference = float(np.median(waves["vdd_ref"]))
    if reference <= 0:
        raise PostError("vdd_ref is not positive")
    edges, _, offset = input_edges(waves, bits, start_ns, bit_ns, 0, reference / 2)
    delays = edge_delays({"time": time, "dout": level}, edges, 0.5)
    first_compared = (start_ns + preamble * bit_ns) * 1e-9 + offset
    latency = sampling_latency(edges, delays, first_compared, period)

    # bits after the preamble
    errors = 0
    for index in range(preamble, preamble + compared):
        when = sampling_time(index, offset, latency, start_ns, bit_ns)
        errors += int((sample(time, level, when) > 0.5) != bool(bits[index]))

    # edges over the same bits
    begin = sampling_time(preamble - 1, offset, latency, start_ns, bit_ns)
    end = sampling_time(preamble + compared - 1, offset, latency, start_ns, bit_ns)
    din_edges = sum(1 for when, _ in edges if begin - latency < when <= end - latency)
    dout_edges = sum(1 for when, _ in logic_edges(time, level) if begin < when <= end)
    return LinkOutput(errors, compared, din_edges, dout_edges)


def analyse_psrr_signoff(waves, bits=None, timing=None, start_ns=prbs.START_NS, bit_ns=prbs.BIT_NS):
    bits = psrr_bits() if bits is None else bits
    supply = analyse_psrr(waves, bits, timing, start_ns, bit_ns)
    outputs = {link: link_output(waves, link, bits, prbs.PREAMBLE, start_ns, bit_ns) for link in PSRR_LINKS}
    return PsrrSignoffFigures(supply, outputs)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def probe(*names):
    """Header names that a column may carry: the node's voltage or an alias."""
    return frozenset(names) | {f"v({name})" for name in names}


# vector names that the decks write, column by column
HEADERS = {
    "prbs": (probe("time"), probe("din"), probe("dout"), probe("wire_in"), {"i(vdd)"}, probe("vdd")),
    "hold": (probe("time"), *(probe(f"{kind}_{case.node}") for case in HOLD_CASES for kind in ("din", "dout")),
             probe("vdd")),
    "psrr": (probe("time"), probe("din_ref"),
             *(probe(f"wire_in_{link}", f"wire_{link}") for link in PSRR_LINKS),
             *(probe(f"vdd_{link}") for link in PSRR_LINKS),
             *(probe(f"dout_{link}") for link in PSRR_LINKS)),
}

ANALYSES = {
    "prbs": (analyse_prbs, COLUMNS),
    "hold": (analyse_hold, HOLD_COLUMNS),
    "psrr": (analyse_psrr_signoff, PSRR_COLUMNS),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] not in ANALYSES:
        print("usage: python3 -m misa_swing.post prbs|hold|psrr [WAVEFILE]", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) == 2 else folder / f"{bench}_waves.txt"
    analyse, columns = ANALYSES[bench]
    try:
        lines = analyse(read_waves(path, columns, HEADERS[bench])).lines()
    except PostError as error:
        print(f"post {bench}: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
