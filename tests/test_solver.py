# ------------------------------------------------------------------------------
# test_solver.py    KLU and node shunts in every bench deck
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from misa_swing import benches, corners, netlist, runner

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("bench", benches.BENCHES + benches.DRAWN_BENCHES)
def test_sign_off_decks_set_klu_once(bench):
    text = benches.render(bench, "test")
    assert sum(1 for line in text.splitlines() if line.strip() == ".options klu") == 1
    assert sum(1 for line in text.splitlines() if line.strip() == ".options rshunt=1e14") == 1


@pytest.mark.parametrize("bench,search", [("prbs", True), ("prbs", False), ("idle", False),
                                          ("hold", False), ("psrr", True), ("psrr", False)])
def test_tool_decks_set_klu_once(tmp_path, bench, search):
    corner = next(corner for corner in corners.signoff_set() if corner.name == "tt")
    sizes = netlist.load_sizes(ROOT / "design" / "grd_kick.toml")
    deck = runner.prepare(bench, corner, [sizes], tmp_path / bench, "test", search=search)
    text = (deck.folder / runner.DECK).read_text()
    assert sum(1 for line in text.splitlines() if line.strip() == ".options klu") == 1
    assert sum(1 for line in text.splitlines() if line.strip() == ".options rshunt=1e14") == 1


def test_committed_decks_set_klu():
    for path in (ROOT / "benches").glob("*.sp"):
        if path.name == "wire_pi3.sp":
            continue
        benches.check_solver(path.read_text(), path.name)


SHUNT = ".options rshunt=1e14\n"


@pytest.mark.parametrize("text,count", [("* no solver\n" + SHUNT, 0),
                                        (".options klu\n.OPTIONS KLU\n" + SHUNT, 2)])
def test_missing_or_doubled_solver_fails(text, count):
    with pytest.raises(benches.BenchError, match=f"{count} '.options klu' lines"):
        benches.check_solver(text, "case")


def test_solver_in_a_comment_does_not_count():
    with pytest.raises(benches.BenchError, match="0 '.options klu' lines"):
        benches.check_solver("* .options klu\n" + SHUNT, "case")


@pytest.mark.parametrize("text,count", [(".options klu\n", 0),
                                        (".options klu\n" + SHUNT + SHUNT, 2),
                                        (".options klu\n.options rshunt=1e12\n", 0)])
def test_missing_doubled_or_other_shunt_fails(text, count):
    with pytest.raises(benches.BenchError, match=f"{count} '.options rshunt=1e14' lines"):
        benches.check_solver(text, "case")


def test_solver_takes_klu_and_shunt():
    benches.check_solver(".options klu\n" + SHUNT, "case")


@pytest.mark.parametrize("bench", benches.BENCHES + benches.DRAWN_BENCHES)
def test_transient_decks_settle_by_transient_when_the_operating_point_fails(bench):
    text = benches.render(bench, "test")
    count = sum(1 for line in text.splitlines() if line.strip() == "optran 1 1 1 1n 20u 0")
    # the idle bench reads currents at the operating point, which a settling
    # transient would not give
    assert count == (0 if bench == "idle" else 1)
