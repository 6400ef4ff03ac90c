# ------------------------------------------------------------------------------
# test_max_step.py    fixed maximum time step of every bench
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import jinja2
import pytest

from misa_swing import benches, corners, netlist, runner

ROOT = Path(__file__).resolve().parents[1]
STEP = f" 0 {benches.MAX_STEP_PS}p"

SIGNOFF_FORMS = [(bench, "sign-off") for bench in benches.BENCHES + benches.DRAWN_BENCHES]
TOOL_FORMS = [(bench, "tool") for bench in benches.BENCHES]
SEARCH_FORMS = [(bench, "search") for bench in benches.SEARCH_BENCHES]


def rendered(bench, form, fill=benches.render):
    tool = None if form == "sign-off" else benches.ToolForm(setup=[])
    return fill(bench, "test", tool, search=form == "search")


def tran_lines(text):
    return [line for line in text.splitlines() if line.split()[:1] == ["tran"]]


def design():
    return netlist.load_sizes(ROOT / "design/first_link.toml")


# ------------------------------------------------------------------------------
# Every form of every bench
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench, form", SIGNOFF_FORMS + TOOL_FORMS + SEARCH_FORMS)
def test_every_tran_line_has_the_step(bench, form):
    text = rendered(bench, form)
    transient = bench.removesuffix("_drawn") in benches.TRANSIENT_BENCHES
    count = benches.check_max_step(text, bench, transient=transient)
    assert count == len(tran_lines(text))
    assert all(line.endswith(STEP) for line in tran_lines(text))
    assert (count > 0) == transient


def test_one_step_for_every_bench():
    assert benches.MAX_STEP_PS == 20


@pytest.mark.parametrize("bench", benches.BENCHES + benches.DRAWN_BENCHES)
def test_committed_decks_have_the_step(bench):
    text = (ROOT / f"benches/{bench}.sp").read_text()
    transient = bench.removesuffix("_drawn") in benches.TRANSIENT_BENCHES
    assert benches.check_max_step(text, bench, transient=transient) == (1 if transient else 0)


@pytest.mark.parametrize("bench, search", [("prbs", False), ("hold", False), ("psrr", False),
                                           ("prbs", True), ("psrr", True)])
def test_runner_deck_has_the_step(tmp_path, bench, search):
    tt = next(corner for corner in corners.signoff_set() if corner.name == "tt")
    deck = runner.prepare(bench, tt, [design()], tmp_path / bench, "test", search=search)
    text = (deck.folder / runner.DECK).read_text()
    assert benches.check_max_step(text, bench) == 1
    assert tran_lines(text)[0].endswith(STEP)


def test_runner_takes_no_other_step(tmp_path):
    tt = next(corner for corner in corners.signoff_set() if corner.name == "tt")
    with pytest.raises(TypeError, match="max_step_ps"):
        runner.prepare("prbs", tt, [design()], tmp_path / "prbs", "test", max_step_ps=25)
    with pytest.raises(TypeError, match="max_step_ps"):
        runner.prepare("prbs", tt, [design()], tmp_path / "prbs", "test", max_step_ps=None)
    assert not (tmp_path / "prbs").exists()


# ------------------------------------------------------------------------------
# A template without the step
# ------------------------------------------------------------------------------

STEPPED = "tran 2p {{ stop_ns }}n 0 {{ max_step_ps }}p\n"
PLAIN = "tran 2p {{ stop_ns }}n\n"


def drop_step(text, form):
    # the tool's tran line comes first in each template, the sign-off line second
    parts = text.split(STEPPED)
    assert len(parts) == 3
    at = 1 if form == "sign-off" else 0
    return STEPPED.join(parts[:at + 1]) + PLAIN + STEPPED.join(parts[at + 1:])


@pytest.mark.parametrize("bench, form", [("prbs", "sign-off"), ("prbs", "tool"), ("hold", "sign-off"),
                                         ("hold", "tool"), ("psrr", "sign-off"), ("psrr", "search"),
                                         ("prbs_drawn", "sign-off")])
def test_template_without_the_step_fails(tmp_path, monkeypatch, bench, form):
    copy = tmp_path / "templates"
    shutil.copytree(netlist.TEMPLATES, copy)
    path = copy / f"{bench.removesuffix('_drawn')}.sp.j2"
    path.write_text(drop_step(path.read_text(), form))

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(copy), undefined=jinja2.StrictUndefined,
                                keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    monkeypatch.setattr(netlist, "environment", lambda: environment)
    deck = rendered(bench, form, fill=benches.fill)
    assert any(not line.endswith(STEP) for line in tran_lines(deck))
    with pytest.raises(benches.BenchError, match="has no maximum step, 20 ps expected"):
        benches.check_max_step(deck, bench)
    with pytest.raises(benches.BenchError, match="has no maximum step"):
        rendered(bench, form)


# ------------------------------------------------------------------------------
# Check on bad tran lines
# ------------------------------------------------------------------------------

DECK = "* bench\nV1 a 0 1\n.control\n{tran}\n.endc\n.end\n"


@pytest.mark.parametrize("line", ["tran 2p 39n 0 20p", "tran 2p 39n 0 0.02n", "TRAN 2p 39n 0 20ps",
                                  ".tran 2p 39n 0 2e-11", "  tran 1p 1u 0 20p"])
def test_step_is_read(line):
    assert benches.check_max_step(DECK.format(tran=line), "case") == 1


@pytest.mark.parametrize("line, message", [
    ("tran 2p 39n 0 25p", "maximum step of 25 ps, 20 ps expected"),
    ("tran 2p 39n 0 2n", "maximum step of 2000 ps"),
    ("tran 2p 39n", "has no maximum step"),
    ("tran 2p 39n 1n 20p", "starts its output at 1n"),
    ("tran 2p 39n 0", "garbled"),
    ("tran 2p 39n 0 20p uic", "garbled"),
    ("tran 2p 39n 0 twenty", "garbled"),
    ("tran 2p,39n 0 20p", "garbled"),
    ("tran", "garbled"),
])
def test_bad_tran_line_fails(line, message):
    with pytest.raises(benches.BenchError, match=message):
        benches.check_max_step(DECK.format(tran=line), "case")


def test_one_bad_line_among_good_ones_fails():
    text = DECK.format(tran="tran 2p 39n 0 20p\nreset\ntran 2p 39n 0 25p")
    with pytest.raises(benches.BenchError, match="line 6"):
        benches.check_max_step(text, "case")


def test_transient_deck_without_tran_fails():
    text = DECK.format(tran="op")
    with pytest.raises(benches.BenchError, match="no tran line"):
        benches.check_max_step(text, "case")
    with pytest.raises(benches.BenchError, match="no tran line"):
        benches.check_max_step("", "case")
    assert benches.check_max_step(text, "case", transient=False) == 0


def test_comment_and_measure_lines_are_not_tran_lines():
    text = DECK.format(tran="* tran 2p 39n\nmeas tran t1 when v(a)=0.5\ntran 2p 39n 0 20p")
    assert benches.check_max_step(text, "case") == 1
