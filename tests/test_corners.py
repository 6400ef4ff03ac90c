# ------------------------------------------------------------------------------
# test_corners.py    tests of the corner sets
# ------------------------------------------------------------------------------

import re

import pytest

from misa_swing.corners import (KIT, LIBRARY_FILE, LIMITS, PROCESSES, SEARCH_CORNERS,
                                TEMPERATURES, WIRE_VARIANTS, CornerError, corner, full_set,
                                library_path, limits_path, read_sections, search_set,
                                signoff_set)

SECTIONS = [f"mos_{process}{suffix}" for process in PROCESSES for suffix in ("", "_mismatch")]


def copy_library(tmp_path, monkeypatch, edit):
    source = library_path()
    target = tmp_path / KIT / LIBRARY_FILE
    target.parent.mkdir(parents=True)
    text = source.read_text()
    edited = edit(text)
    assert edited != text, "edit left the kit library unchanged"
    target.write_bytes(edited if isinstance(edited, bytes) else edited.encode())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return target


def copy_limits(tmp_path, edit):
    text = limits_path(LIMITS).read_text()
    edited = edit(text)
    assert edited != text, "edit left the limits file unchanged"
    target = tmp_path / "limits.toml"
    target.write_text(edited)
    return target


def replace_line(text, old, new):
    pattern = rf"^[ \t]*{re.escape(old)}[ \t]*$"
    edited, count = re.subn(pattern, new, text, flags=re.MULTILINE | re.IGNORECASE)
    assert count == 1, f"expected exactly one line '{old}', found {count}"
    return edited


def drop_section(text, name):
    pattern = rf"^[ \t]*\.LIB {name}[ \t]*\n.*?^[ \t]*\.ENDL {name}[ \t]*\n"
    edited, count = re.subn(pattern, "", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert count == 1, f"expected exactly one section {name}, found {count}"
    return edited


def by_name(corners):
    return {entry.name: entry for entry in corners}


# ------------------------------------------------------------------------------
# Kit library
# ------------------------------------------------------------------------------

def test_kit_sections():
    path = library_path()
    sections = read_sections(path)
    assert set(SECTIONS) <= set(sections)

    lines = path.read_text().split("\n")
    found = [number for number, line in enumerate(lines, start=1)
             if line.split()[:2] == [".LIB", "mos_tt"]]
    assert found == [sections["mos_tt"]]


# ------------------------------------------------------------------------------
# Corner sets
# ------------------------------------------------------------------------------

def test_full_set():
    corners = full_set()
    assert len({entry.name for entry in corners}) == len(corners) == 45
    assert {entry.process for entry in corners} == set(PROCESSES)
    assert {entry.temp for entry in corners} == set(TEMPERATURES)
    assert {entry.wire_r for entry in corners} == set(WIRE_VARIANTS)
    assert all(entry.wire_r == entry.wire_c for entry in corners)
    assert corners[0].name == "tt_m40_lo" and corners[-1].name == "fs_125_hi"
    assert by_name(corners)["ss_m40_hi"].section == "mos_ss"


def test_signoff_points_in_full_set():
    full = full_set()
    signed = signoff_set()
    assert [entry.name for entry in signed] == [
        "tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "fs_hot"]
    for entry in signed:
        assert sum(entry.same_point(point) for point in full) == 1, entry.name


def test_search_corners():
    corners = search_set()
    assert tuple(entry.name for entry in corners) == SEARCH_CORNERS == (
        "ss_cold", "ff_hot", "fs_hot", "sf_cold")
    assert [(entry.wire_r, entry.wire_c) for entry in corners] == [(1, 1), (-1, -1), (0, 0), (0, 0)]
    signed = by_name(signoff_set())
    assert all(entry == signed[entry.name] for entry in corners)


def test_header_ss_cold():
    ss_cold = by_name(search_set())["ss_cold"]
    path = library_path()
    assert path.is_absolute()
    assert ss_cold.header() == [
        f".lib {path} mos_ss",
        ".temp -40",
        ".param vdd=1.2 wire_r=1 wire_c=1",
    ]
    assert ss_cold.header(mismatch=True)[0] == f".lib {path} mos_ss_mismatch"


# ------------------------------------------------------------------------------
# Library errors
# ------------------------------------------------------------------------------

def test_unknown_kit():
    with pytest.raises(CornerError, match="unsupported kit 'nokit'"):
        full_set(kit="nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CornerError, match="PDK_ROOT is not set"):
        full_set()


def test_missing_library(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CornerError, match="corner library not found") as error:
        full_set()
    assert str(tmp_path) in str(error.value)


def test_section_missing(tmp_path, monkeypatch):
    target = copy_library(tmp_path, monkeypatch, lambda text: drop_section(text, "mos_fs"))
    with pytest.raises(CornerError, match="no section 'mos_fs' for process fs") as error:
        full_set()
    assert str(target) in str(error.value)
    assert corner("ss_cold", "ss", -40, 1.2, 1, 1).library == target


@pytest.mark.parametrize("edit, words", [
    (lambda text: replace_line(text, ".ENDL mos_fs_mismatch", ""),
     "section mos_fs_mismatch has no matching .ENDL"),
    (lambda text: replace_line(text, ".ENDL mos_ss", ".ENDL mos_ff"),
     "ENDL mos_ff closes section mos_ss"),
    (lambda text: replace_line(text, ".LIB mos_ff", ""),
     ".ENDL outside any section"),
    (lambda text: replace_line(text, ".ENDL mos_sf", ""),
     ".LIB mos_sf_mismatch is nested inside section mos_sf"),
    (lambda text: "\n".join(line for line in text.split("\n") if not line.startswith(".")),
     "no .LIB sections"),
    (lambda text: bytes(range(256)) * 4,
     "not a text file"),
], ids=["unclosed", "wrong_endl", "stray_endl", "nested", "no_sections", "binary"])
def test_broken_library(tmp_path, monkeypatch, edit, words):
    target = copy_library(tmp_path, monkeypatch, edit)
    with pytest.raises(CornerError, match=re.escape(words)) as error:
        full_set()
    assert str(target) in str(error.value)


@pytest.mark.parametrize("process, temp, wire, words", [
    ("xx", 27, 0, "unknown process 'xx'"),
    ("tt", "hot", 0, "temp must be a number"),
    ("tt", 27, 2, "wire_r must be -1, 0 or 1"),
], ids=["process", "temp", "wire"])
def test_bad_corner(process, temp, wire, words):
    with pytest.raises(CornerError, match=words):
        corner("bad", process, temp, 1.2, wire, 0)


# ------------------------------------------------------------------------------
# Limits errors
# ------------------------------------------------------------------------------

def test_missing_limits(tmp_path):
    with pytest.raises(CornerError, match="limits file not found"):
        signoff_set(tmp_path / "none.toml")


@pytest.mark.parametrize("edit, words", [
    (lambda text: 'kind = "analog"\nkit  = "ihp-sg13g2"\n',
     r"has no \[\[corner\]\] tables"),
    (lambda text: text.replace('process = "fs"', 'process = "xx"'),
     r"\('fs_hot'\): unknown process 'xx'"),
    (lambda text: text.replace("params  = { wire_r = 1, wire_c = 1 }\n", "", 1),
     r"\('ss_cold'\) has no 'params'"),
    (lambda text: text.replace("wire_r = -1, wire_c = -1", "wire_r = -1", 1),
     r"\('ff_cold'\) params has no 'wire_c'"),
    (lambda text: text.replace('name    = "tt"', 'name    = "tt', 1),
     "cannot be read"),
], ids=["no_corner", "unknown_process", "no_params", "no_wire_c", "garbled"])
def test_bad_limits(tmp_path, edit, words):
    target = copy_limits(tmp_path, edit)
    with pytest.raises(CornerError, match=words) as error:
        signoff_set(target)
    assert str(target) in str(error.value)


def test_search_corner_missing(tmp_path):
    target = copy_limits(tmp_path, lambda text: text.replace('name    = "fs_hot"', 'name    = "fs_warm"'))
    assert len(signoff_set(target)) == 7
    with pytest.raises(CornerError, match="no search corner fs_hot"):
        search_set(target)
