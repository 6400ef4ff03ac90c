# ------------------------------------------------------------------------------
# test_drawn_benches.py    decks on the extracted swing_link
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from misa_swing import benches, post

ROOT = Path(__file__).resolve().parents[1]
LINK_CELLS = {"swing_drv", "swing_rx", "wire_pi3", "swing_link"}


def deck(bench):
    return (ROOT / f"benches/{bench}.sp").read_text()


def circuit(text):
    # element lines ahead of the control block, continuations joined
    lines = []
    for line in text.split(".control")[0].splitlines()[1:]:
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def control(text):
    return text.split(".control")[1].split(".endc")[0].splitlines()


def instances(text, cell):
    return [line.split()[0] for line in circuit(text) if line.split()[-1] == cell]


# ------------------------------------------------------------------------------
# Probes and links
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench", benches.DRAWN_BENCHES)
def test_every_link_is_read_at_the_far_node(bench):
    text = deck(bench)
    links = instances(text, "swing_link")
    assert links
    for link in links:
        assert f"v({link.lower()}.{benches.FAR_NODE})" in text


@pytest.mark.parametrize("bench", benches.DRAWN_BENCHES)
def test_no_pi3_wire_in_drawn_decks(bench):
    text = deck(bench)
    assert not instances(text, "wire_pi3")
    assert not instances(text, "swing_drv")
    assert not instances(text, "swing_rx")
    assert "wire_pi3.sp" not in text


@pytest.mark.parametrize("bench, columns", [("prbs_drawn", post.COLUMNS), ("psrr_drawn", post.PSRR_COLUMNS)])
def test_aliases_are_columns_of_post(bench, columns):
    aliases = [match[1] for line in control(deck(bench))
               if (match := re.match(r"let (\w+) = v\(", line))]
    assert aliases
    assert set(aliases) <= set(columns)
    written = next(line for line in control(deck(bench)) if line.startswith("wrdata")).split()[2:]
    assert len(written) == len(columns) - 1
    for alias in aliases:
        assert written.index(alias) == columns.index(alias) - 1


# ------------------------------------------------------------------------------
# Stimulus against the pi3 decks
# ------------------------------------------------------------------------------

def test_prbs_drawn_keeps_the_din_dout_and_load_lines():
    def kept(text):
        return [line for line in circuit(text) if line.split()[-1] not in LINK_CELLS]

    drawn, pi3 = kept(deck("prbs_drawn")), kept(deck("prbs"))
    assert drawn == pi3
    assert any(re.search(r"\bdin\b", line) for line in drawn)
    assert any(line.startswith("Cload dout ") for line in drawn)


@pytest.mark.parametrize("bench", benches.DRAWN_BENCHES)
def test_drawn_deck_runs_the_pi3_decks_analysis(bench):
    def tran(text):
        return [line for line in control(text) if line.startswith("tran")]

    assert tran(deck(bench)) == tran(deck(bench.removesuffix("_drawn")))


def test_tool_form_of_a_drawn_bench_is_refused():
    with pytest.raises(ValueError, match="extracted swing_link"):
        benches.render("prbs_drawn", "test", benches.ToolForm(setup=[]))


# The far node is checked against the extraction by misa_swing.pi3check, which
# CI runs after signoff extract.
