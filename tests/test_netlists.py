# ---------------------------------------------------------------------------
# test_netlists.py    subcircuit ports and instances of the netlists
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted((ROOT / "cells").glob("*.spice"))
DECKS = sorted((ROOT / "benches").glob("*.sp"))
KIT_PREFIX = "sky130_fd_pr__"


def cards(path):
    """Netlist cards of a file, continuations joined, comments and control blocks dropped."""
    lines = path.read_text().lower().splitlines()
    if path.suffix == ".sp":
        lines = lines[1:]

    joined = []
    in_control = False
    for line in lines:
        line = line.split("$")[0].rstrip()
        stripped = line.strip()
        if stripped.startswith(".control"):
            in_control = True
        if in_control:
            if stripped.startswith(".endc"):
                in_control = False
            continue
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise ValueError(f"{path.name}: continuation with no card before it")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return [card.split() for card in joined]


def subcircuits(paths):
    ports = {}
    for path in paths:
        for words in cards(path):
            if words[0] == ".subckt":
                ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


def instances(path, known):
    """(instance, subcircuit, nets, parameters) for every X card of the file."""
    found = []
    for words in cards(path):
        if not words[0].startswith("x"):
            continue
        nets = [word for word in words[1:] if "=" not in word]
        parameters = [word.split("=")[0] for word in words[1:] if "=" in word]
        name = nets.pop()
        if name not in known and not name.startswith(KIT_PREFIX):
            raise ValueError(f"{path.name}: {words[0]} calls unknown subcircuit {name}")
        found.append((words[0], name, nets, parameters))
    return found


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

def test_reader_joins_continuations_and_drops_comments(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(".subckt a VDD VSS  $ rails\n+ IN OUT\n* note\nxb VDD VSS IN OUT b\n.ends a\n")
    assert cards(path) == [[".subckt", "a", "vdd", "vss", "in", "out"],
                           ["xb", "vdd", "vss", "in", "out", "b"], [".ends", "a"]]


def test_reader_refuses_a_leading_continuation(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text("+ VDD VSS\n")
    with pytest.raises(ValueError, match="continuation"):
        cards(path)


def test_unknown_subcircuit_is_refused(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text("x1 a b hakpuf_nothing\n")
    with pytest.raises(ValueError, match="hakpuf_nothing"):
        instances(path, {})


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("path", CELLS + DECKS, ids=lambda path: path.name)
def test_instances_connect_every_port(path):
    known = subcircuits(CELLS + [path])
    own = [entry for entry in instances(path, known) if entry[1] in known]
    for instance, name, nets, parameters in own:
        assert len(nets) == len(known[name]), f"{instance} of {name}"
        assert "m" not in parameters, f"{instance} repeats {name} by m="


def test_macro_top_connects_the_blocks():
    known = subcircuits(CELLS)
    top = {name: nets for _, name, nets, _ in instances(ROOT / "cells/hakpuf.spice", known)}
    assert top["hakpuf_decoder"] == known["hakpuf_decoder"]
    assert top["hakpuf_readout"] == known["hakpuf_readout"]


def test_discharge_deck_connects_the_blocks_as_the_macro_top():
    """The turn-off deck instances the four blocks itself to break HG for its loop probe."""
    known = subcircuits(CELLS)
    top = {name: nets for _, name, nets, _ in instances(ROOT / "cells/hakpuf.spice", known)}
    deck = {name: nets for _, name, nets, _ in instances(ROOT / "benches/discharge.sp", known)}
    assert set(deck) == set(top)
    for name, nets in top.items():
        expected = ["0" if net == "vss" else net for net in nets]
        if name == "hakpuf_core":
            expected = ["hgh" if net == "hg" else net for net in expected]
        assert deck[name] == expected, name


@pytest.mark.parametrize("block, part", [("hakpuf_decoder", "hakpuf_decoder_word"),
                                         ("hakpuf_readout", "hakpuf_readout_column")])
def test_blocks_repeat_one_part_sixteen_times(block, part):
    known = subcircuits(CELLS)
    calls = [name for _, name, _, _ in instances(ROOT / f"cells/{block}.spice", known)]
    assert calls.count(part) == 16
