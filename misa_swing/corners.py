# ------------------------------------------------------------------------------
# corners.py    process, temperature and wire corner sets
# ------------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

from misa_swing.kit import KIT, KitError, kit_path

LIBRARY_FILE = "libs.tech/ngspice/models/cornerMOSlv.lib"
ROOT = Path(__file__).resolve().parent.parent
LIMITS = Path("signoff/swing_link.limits.toml")

PROCESSES       = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES    = (-40, 27, 125)
WIRE_VARIANTS   = (-1, 0, 1)
SEARCH_CORNERS  = ("ss_cold", "ff_hot", "fs_hot", "sf_cold")

WIRE_LABELS = {-1: "lo", 0: "typ", 1: "hi"}


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name:             str
    process:          str
    temp:             float   # degC
    vdd:              float   # V
    wire_r:           int     # -1 low, 0 typical, 1 high
    wire_c:           int
    library:          Path
    section:          str
    mismatch_section: str

    def header(self, mismatch=False):
        section = self.mismatch_section if mismatch else self.section
        return [
            f".lib {self.library} {section}",
            f".temp {spice_number(self.temp)}",
            f".param vdd={spice_number(self.vdd)} wire_r={self.wire_r} wire_c={self.wire_c}",
        ]

    def same_point(self, other):
        keys = ("process", "temp", "vdd", "wire_r", "wire_c")
        return all(getattr(self, key) == getattr(other, key) for key in keys)


def spice_number(value):
    text = repr(float(value))
    return text[:-2] if text.endswith(".0") else text


def temp_label(temp):
    return f"m{-temp}" if temp < 0 else str(temp)


# ------------------------------------------------------------------------------
# Corner library
# ------------------------------------------------------------------------------

def library_path(kit=KIT):
    try:
        path = kit_path(LIBRARY_FILE, "corner library", kit)
    except KitError as error:
        raise CornerError(str(error)) from None
    if not path.is_file():
        raise CornerError(f"corner library not found: {path}")
    return path


def read_sections(path):
    """Section name (lower case) to the line number of its .LIB line."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise CornerError(f"corner library not found: {path}") from None
    except OSError as error:
        raise CornerError(f"corner library cannot be read: {path}: {error.strerror}") from None
    text = None
    if b"\0" not in data:
        try:
            text = data.decode("utf-8")
        except UnicodeDecodeError:
            pass
    if text is None:
        raise CornerError(f"{path}: not a text file, so no SPICE sections can be read")

    # Split on newlines only, so line numbers agree with grep and the
    # simulator even when a form feed or other separator is in a comment.
    sections = {}
    open_name = None
    open_line = 0
    for number, line in enumerate(text.split("\n"), start=1):
        words = line.split()
        if not words or words[0].lower() not in (".lib", ".endl"):
            continue
        keyword = words[0].lower()
        names = [word.lower() for word in words[1:]]

        if keyword == ".lib":
            # .lib FILE SECTION inside a library calls another section
            if len(names) == 2:
                continue
            if len(names) != 1:
                raise CornerError(f"{path}:{number}: .LIB must name exactly one section")
            if open_name is not None:
                raise CornerError(f"{path}:{number}: .LIB {names[0]} is nested inside "
                                  f"section {open_name} opened at line {open_line}")
            if names[0] in sections:
                raise CornerError(f"{path}:{number}: section {names[0]} is defined twice, "
                                  f"first at line {sections[names[0]]}")
            open_name, open_line = names[0], number
            continue

        if open_name is None:
            raise CornerError(f"{path}:{number}: .ENDL outside any section")
        if names and names[0] != open_name:
            raise CornerError(f"{path}:{number}: .ENDL {names[0]} closes section {open_name} "
                              f"opened at line {open_line}")
        sections[open_name] = open_line
        open_name = None

    if open_name is not None:
        raise CornerError(f"{path}:{open_line}: section {open_name} has no matching .ENDL")
    if not sections:
        raise CornerError(f"{path}: no .LIB sections")
    return sections


# ------------------------------------------------------------------------------
# Single corners
# ------------------------------------------------------------------------------

def check_number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CornerError(f"{name} must be a number, not {value!r}")
    return float(value)


def check_wire(name, level):
    if isinstance(level, bool) or level not in WIRE_VARIANTS:
        raise CornerError(f"{name} must be -1, 0 or 1, not {level!r}")
    return int(level)


def build(name, process, temp, vdd, wire_r, wire_c, library, sections):
    if not isinstance(name, str) or not name:
        raise CornerError(f"corner name must be a non-empty string, not {name!r}")
    if process not in PROCESSES:
        raise CornerError(f"unknown process '{process}' in corner {name}, "
                          f"expected one of {', '.join(PROCESSES)}")

    section = f"mos_{process}"
    mismatch_section = f"{section}_mismatch"
    for wanted in (section, mismatch_section):
        if wanted not in sections:
            raise CornerError(f"{library}: no section '{wanted}' for process {process}")

    return Corner(
        name=name,
        process=process,
        temp=check_number("temp", temp),
        vdd=check_number("vdd", vdd),
        wire_r=check_wire("wire_r", wire_r),
        wire_c=check_wire("wire_c", wire_c),
        library=library,
        section=section,
        mismatch_section=mismatch_section,
    )


def corner(name, process, temp, vdd, wire_r, wire_c, kit=KIT):
    library = library_path(kit)
    return build(name, process, temp, vdd, wire_r, wire_c, library, read_sections(library))


# ------------------------------------------------------------------------------
# Corner sets
# ------------------------------------------------------------------------------

def full_set(kit=KIT, vdd=1.2):
    library = library_path(kit)
    sections = read_sections(library)
    corners = []
    for process in PROCESSES:
        for temp in TEMPERATURES:
            for wire in WIRE_VARIANTS:
                name = f"{process}_{temp_label(temp)}_{WIRE_LABELS[wire]}"
                corners.append(build(name, process, temp, vdd, wire, wire, library, sections))
    return corners


def limits_path(limits=LIMITS):
    path = Path(limits)
    return path if path.is_absolute() else ROOT / path


def signoff_set(limits=LIMITS, kit=KIT):
    path = limits_path(limits)
    try:
        with path.open("rb") as handle:
            spec = tomllib.load(handle)
    except FileNotFoundError:
        raise CornerError(f"limits file not found: {path}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CornerError(f"limits file {path} cannot be read: {error}") from None

    tables = spec.get("corner")
    if not isinstance(tables, list) or not tables or not all(isinstance(table, dict) for table in tables):
        raise CornerError(f"limits file {path} has no [[corner]] tables")

    library = library_path(kit)
    sections = read_sections(library)
    if spec.get("kit", kit) != kit:
        raise CornerError(f"limits file {path} is written for kit '{spec['kit']}', not {kit}")

    corners = []
    for index, table in enumerate(tables, start=1):
        label = f"[[corner]] {index} ('{table.get('name', '?')}')"
        for key in ("name", "process", "vdd", "temp", "params"):
            if key not in table:
                raise CornerError(f"limits file {path}: {label} has no '{key}'")
        params = table["params"]
        if not isinstance(params, dict):
            raise CornerError(f"limits file {path}: {label} params must be a table")
        for key in ("wire_r", "wire_c"):
            if key not in params:
                raise CornerError(f"limits file {path}: {label} params has no '{key}'")
        if any(table["name"] == done.name for done in corners):
            raise CornerError(f"limits file {path}: {label} repeats an earlier corner name")

        try:
            corners.append(build(table["name"], table["process"], table["temp"], table["vdd"],
                                 params["wire_r"], params["wire_c"], library, sections))
        except CornerError as error:
            raise CornerError(f"limits file {path}: {label}: {error}") from None
    return corners


def search_set(limits=LIMITS, kit=KIT):
    by_name = {entry.name: entry for entry in signoff_set(limits, kit)}
    missing = [name for name in SEARCH_CORNERS if name not in by_name]
    if missing:
        raise CornerError(f"limits file {limits_path(limits)} has no search corner "
                          f"{', '.join(missing)}")
    return [by_name[name] for name in SEARCH_CORNERS]
