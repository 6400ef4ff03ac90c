# ------------------------------------------------------------------------------
# kit.py    metal RC rules read from the PDK
# ------------------------------------------------------------------------------

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
RULES_FILE = "libs.tech/magic/ihp-sg13g2-extract.tech"
ITF_FILE = "libs.tech/parasitics/itf/sg13g2_typ.itf"

METALS = {
    "Metal1":    1,
    "Metal2":    2,
    "Metal3":    3,
    "Metal4":    4,
    "Metal5":    5,
    "TopMetal1": 6,
    "TopMetal2": 7,
}

# Magic variant read for each level (-1 low, 0 typical, 1 high). The rules
# pair R and C corners, and the other half of each pair is ignored.
R_VARIANTS = {-1: "lrlc", 0: "", 1: "hrhc"}
C_VARIANTS = {-1: "hrlc", 0: "", 1: "hrhc"}

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
RESIST_LAYER = re.compile(r"\((allm\d+)\)/(metal\d+)")
CAP_KEYWORDS = ("defaultareacap", "defaultperimeter", "defaultsidewall")

# Fringe under a same-layer neighbour, as Magic's halo model treats it: the
# substrate keeps FRINGE_SHARE * atan(FRINGE_MULT * area cap * spacing) of
# an edge's fringe, and a neighbour beyond the side halo is not seen at all.
FRINGE_SHARE = 0.6366
FRINGE_MULT  = 0.02    # per um, per aF/um^2 of area cap

# Magic moves a sidewall offset toward zero onto this grid, and at some values
# one step further (tests/cases/magic_fringe). The smaller of the kit's value
# and the truncated one is used, so the coupling is never below the extractor's.
OFFSET_STEP_UM = 0.01


class KitError(Exception):
    pass


@dataclass(frozen=True)
class MetalRules:
    metal:              str
    source:             Path
    r_variant:          int
    c_variant:          int
    sheet_mohm:         float   # mohm/sq
    area_af_um2:        float   # aF/um^2 to substrate
    fringe_af_um:       float   # aF/um per edge to substrate
    sidewall_af_um:     float   # aF/um times um of spacing
    sidewall_offset_um: float
    halo_um:            float   # side halo of the extract style


@dataclass(frozen=True)
class WireRC:
    rules:             MetalRules
    r_per_um:          float                 # ohm/um
    c_ground_per_um:   float                 # F/um, area and shielded fringe
    c_side_per_um:     tuple[float, float]   # F/um to nb1 and nb2
    c_isolated_per_um: float                 # F/um, area and whole fringe


# ------------------------------------------------------------------------------
# Rules file
# ------------------------------------------------------------------------------

def kit_path(relative, what, kit=KIT):
    if kit != KIT:
        raise KitError(f"unsupported kit '{kit}', only {KIT} is known")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set, so the {what} cannot be found")
    return (Path(root) / KIT / relative).absolute()


def rules_path(kit=KIT):
    return kit_path(RULES_FILE, "kit rules", kit)


def parse_variants(text):
    if text == "*":
        return None
    names = [name.strip() for name in text.split(",")]
    if not all(name.startswith("(") and name.endswith(")") for name in names):
        raise ValueError(text)
    return frozenset(name[1:-1] for name in names)


def extract_section(path):
    """(line number, words) of every line of the extract section."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise KitError(f"kit rules file not found: {path}") from None

    inside = False
    for number, line in enumerate(lines, start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if not inside:
            inside = words == ["extract"]
            continue
        if words == ["end"]:
            return
        yield number, words
    if not inside:
        raise KitError(f"{path}: no extract section")


def read_rules(path):
    """Metal rules of the extract section, in file order.

    Each entry is (variants, keyword, layer, numbers, line number), where
    variants is a set of Magic variant names ("" is typical) or None for all.
    """
    rules = []
    variants = None
    for number, words in extract_section(path):
        keyword = words[0]
        if keyword == "variants":
            try:
                variants = parse_variants("".join(words[1:]))
            except ValueError:
                raise KitError(f"{path}:{number}: unreadable variants line") from None
            continue

        if keyword == "resist" and len(words) >= 3:
            match = RESIST_LAYER.fullmatch(words[1])
            if not match:
                continue
            layer, plane = match.groups()
            values = words[2:3]
        elif keyword in CAP_KEYWORDS and len(words) >= 4:
            layer, plane = words[1], words[2]
            values = words[3:]
        else:
            continue
        index = layer[4:]
        if not (layer.startswith("allm") and index.isdigit() and plane == f"metal{index}"):
            continue

        for value in values:
            if not NUMBER.fullmatch(value):
                raise KitError(f"{path}:{number}: garbled number '{value}' in {keyword} of {layer}")
        rules.append((variants, keyword, int(index), [float(value) for value in values], number))
    return rules


def read_halo(path):
    """Side halo in um of the extract section's first style."""
    for number, words in extract_section(path):
        if words[0] == "variants":
            break
        if words[0] == "sidehalo":
            if len(words) != 2 or not NUMBER.fullmatch(words[1]):
                raise KitError(f"{path}:{number}: unreadable sidehalo line")
            return float(words[1])
    raise KitError(f"{path}: no sidehalo in the extract section")


def find_rule(rules, path, metal, index, keyword, variant):
    # later lines override earlier ones, as in Magic
    found = None
    for variants, word, layer, values, _ in rules:
        if word == keyword and layer == index and (variants is None or variant in variants):
            found = values
    if found is None:
        raise KitError(f"{path}: no {keyword} rule for allm{index}/metal{index} "
                       f"({metal}) in variant ({variant})")
    return found


def check_level(name, level):
    if level not in (-1, 0, 1):
        raise KitError(f"{name} must be -1, 0 or 1, not {level!r}")


# ------------------------------------------------------------------------------
# Metal thickness
# ------------------------------------------------------------------------------

CONDUCTOR = re.compile(r"^CONDUCTOR\s+(?P<name>\S+)\s*\{(?P<body>[^}]*)\}")
THICKNESS = re.compile(r"\bTHICKNESS\s*=\s*(?P<value>\S+)")


def metal_thickness(metal, kit=KIT, itf_file=None):
    """Thickness in um of a metal, from the CONDUCTOR line of the kit's typical ITF file."""
    if metal not in METALS:
        raise KitError(f"unknown metal '{metal}', expected one of {', '.join(METALS)}")
    path = Path(itf_file) if itf_file else kit_path(ITF_FILE, "ITF file", kit)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise KitError(f"ITF file not found: {path}") from None

    found = None
    for number, line in enumerate(lines, start=1):
        match = CONDUCTOR.match(line.strip())
        if not match or match.group("name") != metal:
            continue
        if found is not None:
            raise KitError(f"{path}:{number}: CONDUCTOR {metal} is defined twice")
        thickness = THICKNESS.search(match.group("body"))
        if not thickness or not NUMBER.fullmatch(thickness.group("value")):
            raise KitError(f"{path}:{number}: CONDUCTOR {metal} has no readable THICKNESS")
        found = float(thickness.group("value"))
        if not found > 0:
            raise KitError(f"{path}:{number}: CONDUCTOR {metal} THICKNESS is not positive")
    if found is None:
        raise KitError(f"{path}: no CONDUCTOR {metal}")
    return found


# ------------------------------------------------------------------------------
# Per-metal numbers
# ------------------------------------------------------------------------------

def metal_rules(metal, r_variant=0, c_variant=0, kit=KIT, rules_file=None):
    if metal not in METALS:
        raise KitError(f"unknown metal '{metal}', expected one of {', '.join(METALS)}")
    check_level("r_variant", r_variant)
    check_level("c_variant", c_variant)

    path = Path(rules_file) if rules_file else rules_path(kit)
    rules = read_rules(path)
    halo = read_halo(path)
    index = METALS[metal]
    r_name = R_VARIANTS[r_variant]
    c_name = C_VARIANTS[c_variant]

    resist = find_rule(rules, path, metal, index, "resist", r_name)
    area = find_rule(rules, path, metal, index, "defaultareacap", c_name)
    fringe = find_rule(rules, path, metal, index, "defaultperimeter", c_name)
    sidewall = find_rule(rules, path, metal, index, "defaultsidewall", c_name)
    if len(area) != 1 or len(fringe) != 1 or len(sidewall) not in (1, 2):
        raise KitError(f"{path}: cap rules of allm{index}/metal{index} ({metal}) "
                       f"are not in the plain form 'TYPES PLANE VALUE [OFFSET]'")

    return MetalRules(
        metal=metal,
        source=path,
        r_variant=r_variant,
        c_variant=c_variant,
        sheet_mohm=resist[0],
        area_af_um2=area[0],
        fringe_af_um=fringe[0],
        sidewall_af_um=sidewall[0],
        sidewall_offset_um=sidewall[1] if len(sidewall) == 2 else 0.0,
        halo_um=halo,
    )


# ------------------------------------------------------------------------------
# Wire RC per micron
# ------------------------------------------------------------------------------

def shielded_fringe(rules, spacing_um):
    """Fringe of one edge that reaches substrate past a neighbour at spacing_um, aF/um."""
    if spacing_um >= rules.halo_um:
        return rules.fringe_af_um
    seen = FRINGE_SHARE * math.atan(FRINGE_MULT * rules.area_af_um2 * spacing_um)
    return rules.fringe_af_um * seen


def sidewall_offset(offset_um):
    """The kit's offset or its truncation to the extractor's grid, whichever is smaller."""
    steps = math.trunc(round(offset_um / OFFSET_STEP_UM, 6))
    return min(offset_um, steps * OFFSET_STEP_UM)


def sidewall(rules, spacing_um):
    """Coupling of one edge to a neighbour at spacing_um, aF/um."""
    if spacing_um >= rules.halo_um:
        return 0.0
    gap = spacing_um + sidewall_offset(rules.sidewall_offset_um)
    if not gap > 0:
        raise KitError(f"{rules.source}: spacing {spacing_um} um plus sidewall offset "
                       f"{rules.sidewall_offset_um} um of {rules.metal} is not positive")
    return rules.sidewall_af_um / gap


def wire_rc(metal, width_um, spacing_um, r_variant=0, c_variant=0, kit=KIT, rules_file=None):
    """R and C per um of a wire with one neighbour on each side at spacing_um."""
    if not width_um > 0:
        raise KitError(f"wire width must be positive, not {width_um!r} um")
    if not spacing_um > 0:
        raise KitError(f"wire spacing must be positive, not {spacing_um!r} um")

    rules = metal_rules(metal, r_variant, c_variant, kit, rules_file)
    area = rules.area_af_um2 * width_um
    side = sidewall(rules, spacing_um) * 1e-18
    return WireRC(
        rules=rules,
        r_per_um=rules.sheet_mohm * 1e-3 / width_um,
        c_ground_per_um=(area + 2 * shielded_fringe(rules, spacing_um)) * 1e-18,
        c_side_per_um=(side, side),
        c_isolated_per_um=(area + 2 * rules.fringe_af_um) * 1e-18,
    )
