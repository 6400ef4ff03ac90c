# ------------------------------------------------------------------------------
# drawn_length.py    drawn wire length against the sizes file
# ------------------------------------------------------------------------------

import json
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

LINK, DRIVER, RECEIVER = "swing_link", "swing_drv", "swing_rx"
DRIVER_PIN, RECEIVER_PIN = "wire", "wire_in"

# GDS layer numbers of the kit's metals, drawing datatype 0 and text 25
METAL_LAYERS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}
DRAWING, TEXT = 0, 25

TOLERANCE = 0.0025     # half the 5 nm drawing grid
MEASURED = "drawn_length measured "


class LengthError(Exception):
    pass


# ------------------------------------------------------------------------------
# Measurement (KLayout side)
# ------------------------------------------------------------------------------
# This part runs inside KLayout's own Python, because the venv need not have
# the klayout module. The file therefore imports only the standard library.

def pin_box(pya, layout, instance, name, layer):
    """The largest own shape of a placed cell under its label name, in the top cell's frame."""
    child = instance.cell
    labels = layout.find_layer(layer, TEXT)
    drawing = layout.find_layer(layer, DRAWING)
    found = []
    if labels is not None and drawing is not None:
        for text in child.shapes(labels).each():
            if not text.is_text() or text.text_string != name:
                continue
            point = pya.DPoint(text.dtext.x, text.dtext.y)
            found += [shape.dbbox() for shape in child.shapes(drawing).each() if shape.dbbox().contains(point)]
    if not found:
        raise RuntimeError(f"{child.name} has no label {name} on a shape of layer {layer}/{DRAWING}")
    return instance.dcplx_trans * max(found, key=lambda box: box.area())


def measure(path, layer):
    """Both pins and the wire's shape between their far edges, as numbers for the checker."""
    import pya

    layout = pya.Layout()
    layout.read(path)
    if not layout.has_cell(LINK):
        raise RuntimeError(f"{path} has no cell {LINK}")
    top = layout.cell(LINK)

    placed = {}
    for instance in top.each_inst():
        placed.setdefault(instance.cell.name, []).append(instance)
    pins = {}
    for cell, pin in ((DRIVER, DRIVER_PIN), (RECEIVER, RECEIVER_PIN)):
        if len(placed.get(cell, [])) != 1:
            raise RuntimeError(f"{LINK} places {len(placed.get(cell, []))} {cell}, not one")
        pins[cell] = pin_box(pya, layout, placed[cell][0], pin, layer)

    # The wire is the one merged shape on its metal that touches both pins.
    # Clipped to the span between the pins' far edges, it must be one piece.
    metal = pya.Region(top.begin_shapes_rec(layout.layer(layer, DRAWING))).merged()
    dbu = layout.dbu
    wire = metal.interacting(pya.Region(pins[DRIVER].to_itype(dbu)))
    wire = wire.interacting(pya.Region(pins[RECEIVER].to_itype(dbu)))
    left, right = pins[DRIVER].left, pins[RECEIVER].right
    band = pya.DBox(left, top.dbbox().bottom - 1, right, top.dbbox().top + 1)
    between = wire & pya.Region(band.to_itype(dbu))

    def numbers(box):
        return [box.left, box.bottom, box.right, box.top]

    return {
        "driver_pin": numbers(pins[DRIVER]),
        "receiver_pin": numbers(pins[RECEIVER]),
        "pieces": between.count(),
        "wire": numbers(between.bbox().to_dtype(dbu)) if not between.is_empty() else None,
    }


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

@dataclass
class Limits:
    metal:  str
    length: float      # length_um
    end:    float      # end_um at each end

    @property
    def least(self):
        return self.length

    @property
    def most(self):
        return self.length + 2 * self.end


@dataclass
class Result:
    length:   float
    limits:   Limits
    failures: list


def read_limits(path):
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            sizes = tomllib.load(stream)
    except FileNotFoundError:
        raise LengthError(f"sizes file {path} not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LengthError(f"sizes file {path} does not read as TOML: {error}") from None
    wire = sizes.get("wire")
    if not isinstance(wire, dict):
        raise LengthError(f"{path} has no [wire] table")
    for key in ("metal", "length_um", "end_um"):
        if key not in wire:
            raise LengthError(f"{path} has no wire.{key}")
    metal, length, end = wire["metal"], wire["length_um"], wire["end_um"]
    if metal not in METAL_LAYERS:
        raise LengthError(f"{path}: wire.metal {metal!r} is not one of {', '.join(METAL_LAYERS)}")
    if isinstance(length, bool) or not isinstance(length, (int, float)) or not length > 0:
        raise LengthError(f"{path}: wire.length_um {length!r} is not a length")
    if isinstance(end, bool) or not isinstance(end, (int, float)) or not end >= 0:
        raise LengthError(f"{path}: wire.end_um {end!r} is not a length")
    return Limits(metal, float(length), float(end))


def read_layout(gds, metal):
    """The measurement of a swing_link GDS, made by KLayout running this file."""
    gds = Path(gds)
    if not gds.is_file():
        raise LengthError(f"layout {gds} not found")
    klayout = shutil.which("klayout")
    if klayout is None:
        raise LengthError("klayout is not on PATH")
    command = [klayout, "-zz", "-r", str(Path(__file__).resolve()),
               "-rd", f"gds={gds.resolve()}", "-rd", f"layer={METAL_LAYERS[metal]}"]
    run = subprocess.run(command, capture_output=True, text=True, timeout=300)
    lines = [line for line in run.stdout.splitlines() if line.startswith(MEASURED)]
    if run.returncode != 0 or len(lines) != 1:
        raise LengthError(f"KLayout could not measure {gds}:\n{(run.stdout + run.stderr).strip()[-2000:]}")
    return json.loads(lines[0][len(MEASURED):])


def check(gds, sizes):
    limits = read_limits(sizes)
    drawn = read_layout(gds, limits.metal)
    driver, receiver, wire = drawn["driver_pin"], drawn["receiver_pin"], drawn["wire"]
    if not driver[2] < receiver[0]:
        raise LengthError(f"the {RECEIVER} pin does not lie to the right of the {DRIVER} pin in {gds}")
    if wire is None:
        raise LengthError(f"no {limits.metal} shape in {gds} joins the {DRIVER} and {RECEIVER} pins")

    # Only a straight wire is measured, because its span along x is then its
    # length. A jog would widen the band past the taller pin.
    if drawn["pieces"] != 1 or wire[3] - wire[1] > max(driver[3] - driver[1], receiver[3] - receiver[1]) + TOLERANCE:
        raise LengthError(f"the wire in {gds} is not one straight run between its pins, "
                          f"which this check cannot measure")

    length = receiver[2] - driver[0]
    failures = []
    if length < limits.least - TOLERANCE:
        failures.append(f"the drawn wire is {length:.3f} um, shorter than length_um = {limits.length:g} um")
    if length > limits.most + TOLERANCE:
        failures.append(f"the drawn wire is {length:.3f} um, longer than length_um + 2 x end_um = {limits.most:g} um")
    return Result(length, limits, failures)


def report(result):
    return "\n".join([
        f"drawn_length_um = {result.length:.3f}",
        f"least_um        = {result.limits.least:g}",
        f"most_um         = {result.limits.most:g}",
    ])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m misa_swing.drawn_length SWING_LINK_GDS SIZES_TOML", file=sys.stderr)
        return 2
    try:
        result = check(*argv)
    except LengthError as error:
        print(f"drawn_length: {error}", file=sys.stderr)
        return 1
    print(report(result))
    for failure in result.failures:
        print(f"drawn_length: FAIL {failure}")
    print("drawn_length: " + ("FAIL" if result.failures else "PASS"))
    return 1 if result.failures else 0


# KLayout runs this file with -rd gds=PATH -rd layer=NUMBER, which sets both
# names as globals before it starts.
if __name__ == "__main__":
    if "gds" in globals():
        print(MEASURED + json.dumps(measure(gds, int(layer))))  # noqa: F821
    else:
        sys.exit(main())
