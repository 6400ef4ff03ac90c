# ------------------------------------------------------------------------------
# test_kit.py    tests of the kit metal rules reader
# ------------------------------------------------------------------------------

import pytest

from misa_swing.kit import KitError, metal_rules, rules_path, wire_rc


def relative_error(value, expected):
    return abs(value / expected - 1)


def copy_rules(tmp_path, monkeypatch, edit):
    source = rules_path()
    target = tmp_path / source.relative_to(source.parents[3])
    target.parent.mkdir(parents=True)
    target.write_text(edit(source.read_text()))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return target


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

def test_hand_check_metal3():
    # 88 mohm/sq, 11.994 aF/um^2, 31.352 aF/um, 37.679 aF/um at offset -0.045 um
    # fringe seen past a neighbour at 0.5 um: 0.6366 atan(0.02 * 11.994 * 0.5) = 0.07599
    rc = wire_rc("Metal3", 0.5, 0.5)
    length = 2000
    assert relative_error(rc.r_per_um * length, 352.0) < 0.005
    assert relative_error(rc.c_ground_per_um * length, 21.52e-15) < 0.005
    assert relative_error(rc.c_isolated_per_um * length, 137.4e-15) < 0.005
    assert relative_error(rc.c_side_per_um[0] * length, 165.6e-15) < 0.005
    assert relative_error(rc.c_side_per_um[1] * length, 165.6e-15) < 0.005


def test_hand_check_fringe_at_4um():
    # 0.6366 atan(0.9595) = 0.4868 of 31.352 aF/um on each edge, 73.04 fF with the area
    # over 2 mm, and 37.679 / 3.955 = 9.527 aF/um to each shield: 111.1 fF in all
    rc = wire_rc("Metal3", 0.5, 4.0)
    length = 2000
    assert relative_error(rc.c_ground_per_um * length, 73.04e-15) < 0.005
    assert relative_error(rc.c_side_per_um[0] * length, 19.05e-15) < 0.005
    total = (rc.c_ground_per_um + 2 * rc.c_side_per_um[0]) * length
    assert relative_error(total, 111.1e-15) < 0.005


@pytest.mark.parametrize("spacing", [8.0, 8.1, 12.0])
def test_neighbour_past_halo_is_not_seen(spacing):
    rc = wire_rc("Metal3", 0.5, spacing)
    assert rc.c_side_per_um == (0.0, 0.0)
    assert rc.c_ground_per_um == rc.c_isolated_per_um


def test_neighbour_just_inside_halo_is_seen():
    rc = wire_rc("Metal3", 0.5, 7.99)
    assert rc.c_side_per_um[0] > 0
    assert rc.c_ground_per_um < rc.c_isolated_per_um


def test_raw_numbers_metal3():
    rules = metal_rules("Metal3")
    assert rules.sheet_mohm == 88
    assert rules.area_af_um2 == 11.994
    assert rules.fringe_af_um == 31.352
    assert rules.sidewall_af_um == 37.679
    assert rules.sidewall_offset_um == -0.045
    assert rules.halo_um == 8


@pytest.mark.parametrize("metal", ["Metal1", "Metal3", "Metal5", "TopMetal1", "TopMetal2"])
def test_variant_order(metal):
    width, spacing = 2.0, 2.0
    typ = wire_rc(metal, width, spacing)
    r_high = wire_rc(metal, width, spacing, r_variant=1)
    r_low = wire_rc(metal, width, spacing, r_variant=-1)
    c_high = wire_rc(metal, width, spacing, c_variant=1)
    c_low = wire_rc(metal, width, spacing, c_variant=-1)

    assert r_high.r_per_um > typ.r_per_um and typ.r_per_um < r_high.r_per_um
    assert r_low.r_per_um < typ.r_per_um and typ.r_per_um > r_low.r_per_um

    assert c_high.c_ground_per_um > typ.c_ground_per_um and typ.c_ground_per_um < c_high.c_ground_per_um
    assert c_low.c_ground_per_um < typ.c_ground_per_um and typ.c_ground_per_um > c_low.c_ground_per_um

    for side in (0, 1):
        assert c_high.c_side_per_um[side] > typ.c_side_per_um[side]
        assert typ.c_side_per_um[side] < c_high.c_side_per_um[side]
        assert c_low.c_side_per_um[side] < typ.c_side_per_um[side]
        assert typ.c_side_per_um[side] > c_low.c_side_per_um[side]

    # R variants leave C alone and the reverse
    assert r_high.c_ground_per_um == typ.c_ground_per_um
    assert c_high.r_per_um == typ.r_per_um


# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

def test_unknown_kit():
    with pytest.raises(KitError, match="unsupported kit 'nokit'"):
        wire_rc("Metal3", 0.5, 0.5, kit="nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        wire_rc("Metal3", 0.5, 0.5)


def test_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="rules file not found") as error:
        wire_rc("Metal3", 0.5, 0.5)
    assert str(tmp_path) in str(error.value)


def test_metal_missing_from_file(tmp_path, monkeypatch):
    def drop_metal3(text):
        return "\n".join(line for line in text.splitlines() if "allm3" not in line)

    target = copy_rules(tmp_path, monkeypatch, drop_metal3)
    with pytest.raises(KitError, match=r"no resist rule for allm3/metal3 \(Metal3\)") as error:
        wire_rc("Metal3", 0.5, 0.5)
    assert str(target) in str(error.value)
    assert wire_rc("Metal4", 0.5, 0.5).r_per_um > 0


def test_garbled_number(tmp_path, monkeypatch):
    target = copy_rules(tmp_path, monkeypatch, lambda text: text.replace("37.679", "37.6x9"))
    with pytest.raises(KitError, match="garbled number '37.6x9' in defaultsidewall of allm3") as error:
        wire_rc("Metal3", 0.5, 0.5)
    assert str(target) in str(error.value)


def test_missing_side_halo(tmp_path, monkeypatch):
    target = copy_rules(tmp_path, monkeypatch, lambda text: text.replace(" sidehalo 8\n", ""))
    with pytest.raises(KitError, match="no sidehalo") as error:
        wire_rc("Metal3", 0.5, 0.5)
    assert str(target) in str(error.value)


def test_garbled_side_halo(tmp_path, monkeypatch):
    copy_rules(tmp_path, monkeypatch, lambda text: text.replace(" sidehalo 8\n", " sidehalo 8x\n"))
    with pytest.raises(KitError, match="unreadable sidehalo"):
        wire_rc("Metal3", 0.5, 0.5)


def test_no_extract_section(tmp_path, monkeypatch):
    copy_rules(tmp_path, monkeypatch, lambda text: text.replace("\nextract\n", "\nextracted\n"))
    with pytest.raises(KitError, match="no extract section"):
        wire_rc("Metal3", 0.5, 0.5)


def test_unknown_metal():
    with pytest.raises(KitError, match="unknown metal 'Metal9'"):
        wire_rc("Metal9", 0.5, 0.5)


@pytest.mark.parametrize("width, spacing, words", [
    (0.0, 0.5, "width must be positive"),
    (-1.0, 0.5, "width must be positive"),
    (0.5, 0.0, "spacing must be positive"),
    (0.5, 0.04, "sidewall offset -0.045 um of Metal3 is not positive"),
])
def test_bad_geometry(width, spacing, words):
    with pytest.raises(KitError, match=words):
        wire_rc("Metal3", width, spacing)
