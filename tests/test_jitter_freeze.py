# ----------------------------------------------------------------------
# test_jitter_freeze.py  frozen reference-path stage decks
# ----------------------------------------------------------------------

import re

import pytest

from luazi import jitter

FROZEN = {"src": 0.7, "ref": 0.01, "xrefbuf.na": 0.35, "xrefbuf.puln": 0.6999, "sck": 0.7}


def deck(output="xrefbuf.na"):
    return jitter.frozen_stage_deck("* body\nXdrv   0 vbench src ref  INVx1_ASAP7_75t_R", FROZEN, output, "n.dat")


def test_no_source_sits_on_a_frozen_node():
    # A voltage source straight on a refbuf node can close a loop through a
    # device and leave the operating point singular.
    text = deck()
    sources = [line.split() for line in text.splitlines() if re.match(r"(?i)^V", line)]
    on_nodes = {words[1] for words in sources} | {words[2] for words in sources}
    assert not on_nodes & {"ref", "xrefbuf.na", "xrefbuf.puln", "sck"}


@pytest.mark.parametrize("node", ["ref", "xrefbuf.puln", "sck"])
def test_each_frozen_node_is_held_at_its_value(node):
    text = deck()
    holds = [line.split() for line in text.splitlines() if re.match(r"(?i)^GF", line)]
    held = {words[1]: words for words in holds}
    assert node in held
    words = held[node]
    assert words[1] == words[3] and words[2] == words[4]
    assert float(words[5]) == pytest.approx(1.0 / jitter.FREEZE_OHM)
    private = words[2]
    source = [words for words in map(str.split, text.splitlines()) if len(words) > 1 and words[1] == private]
    assert len(source) == 1 and source[0][0].startswith("VF")
    assert float(source[0][3]) == pytest.approx(FROZEN[node], abs=1e-6)


def test_output_is_held_by_the_noise_port_and_driver_by_its_own_source():
    text = deck()
    assert re.search(r"(?m)^VHOLD\s+hold 0\s+0\.350000 ac 1$", text)
    assert re.search(r"(?m)^GHOLD\s+xrefbuf\.na hold xrefbuf\.na hold 1$", text)
    assert not re.search(r"(?m)^GF\S*\s+xrefbuf\.na\b", text)
    assert re.search(r"(?m)^VSRCF\s+srcf 0 0\.700000$", text)
    assert " srcf ref " in text


def test_another_output_takes_the_noise_port():
    text = deck("xrefbuf.puln")
    assert re.search(r"(?m)^GHOLD\s+xrefbuf\.puln hold", text)
    assert re.search(r"(?m)^GF\S*\s+xrefbuf\.na frozen", text)
