"""SPICE netlist reader tests"""

import pytest

from photank import spice


# Numbers

@pytest.mark.parametrize("text, value", [
    ("2t", 2e12), ("2g", 2e9), ("2meg", 2e6), ("2k", 2e3), ("2m", 2e-3), ("2u", 2e-6), ("2n", 2e-9),
    ("2p", 2e-12), ("2f", 2e-15), ("2a", 2e-18), ("2mil", 2 * 25.4e-6),
    ("2MEG", 2e6), ("2Mil", 2 * 25.4e-6), ("10pF", 10e-12), ("1.5V", 1.5), ("2megohm", 2e6),
    ("42", 42.0), ("-0.5", -0.5), (".25", 0.25), ("3.", 3.0), ("+7", 7.0),
    ("1e3", 1e3), ("2.5E-6", 2.5e-6), ("1e+2k", 1e5), ("4e-3u", 4e-9),
])
def test_number_with_its_suffix(text, value):
    print(f"reading {text!r}")
    assert spice.parse_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["half", "", "u2", "1.2.3", "2u5", "--1", "{w}", "'2u'"])
def test_garbled_number_fails(text):
    print(f"reading {text!r}")
    with pytest.raises(spice.SpiceError, match="is not a number"):
        spice.parse_number(text)


def test_number_parts():
    print("splitting 4.7uF, 3 and x3")
    assert spice.split_number("4.7uF") == (4.7, "u", "f")
    assert spice.split_number("3") == (3.0, "", "")
    assert spice.split_number("x3") is None


# Lines

def test_comments_and_continuations():
    text = "\n".join([
        "* a comment",
        "x1 a b cell w = 1u ; trailing",
        "* a comment between a card and its continuation",
        "+ l=2u $ note",
        "",
        "x2 net$1 c cell2",
        "$ a whole-line comment",
        "r1 a b 1k;note",
    ])
    print(text)
    assert spice.logical_lines(text) == [(2, "x1 a b cell w=1u l=2u"), (6, "x2 net$1 c cell2"), (8, "r1 a b 1k")]


def test_control_block_and_title():
    text = "deck title x9 a b c\n.control\nrun\n.endc\nx1 a b cell\n.end\n"
    print(text)
    assert spice.logical_lines(text, title=True) == [(5, "x1 a b cell"), (6, ".end")]
    assert spice.logical_lines(text)[0] == (1, "deck title x9 a b c")


def test_continuation_before_any_card_fails():
    print("reading a continuation line with no card before it")
    with pytest.raises(spice.SpiceError, match="line 2: continuation line with nothing to continue"):
        spice.logical_lines("* comment\n+ l=2u\n")


# Cards

DECK = """* title line
.include "cells.spice"
.global vdd
Xdut in out top
Vsup vdd 0 1.2
.subckt top a b params: w=1u
XM1 a g vss vss sg13_lv_nmos w = 2u l=0.13u
+ ng=2
R1 a b 10
.ends top
.end
"""


def test_reader_keeps_labels_and_values_as_written():
    netlist = spice.read(DECK, title=True)
    print(netlist)
    assert netlist.title == "* title line"
    assert netlist.includes == ["cells.spice"]
    assert netlist.globals == {"vdd"}
    assert [(card.label, card.nodes, card.cell, card.line) for card in netlist.top] == [("Xdut", ["in", "out"], "top", 4)]
    assert netlist.elements == [(5, "Vsup")]
    top = netlist.subcircuits["top"]
    assert top.ports == ["a", "b"]
    assert top.elements == [(9, "R1")]
    device = top.instances[0]
    assert (device.label, device.nodes, device.cell) == ("XM1", ["a", "g", "vss", "vss"], "sg13_lv_nmos")
    assert device.params == {"w": "2u", "l": "0.13u", "ng": "2"}


@pytest.mark.parametrize("old, new, words", [
    (".ends top\n", "", ".subckt top has no .ends"),
    (".end\n", ".ends\n", "line 11: .ends without .subckt"),
    ("R1 a b 10\n", ".subckt inner c\n", "line 9: .subckt inside .subckt top"),
    (".subckt top a b params: w=1u", ".subckt", "line 6: .subckt without a name"),
    ("+ ng=2", "+ ng=2 extra", "line 7: instance XM1 has 'extra' after its parameters"),
    ("Xdut in out top", "Xdut w=1", "line 4: instance Xdut names no subcircuit"),
], ids=["no_ends", "stray_ends", "nested", "unnamed", "token_after_parameters", "no_cell"])
def test_broken_netlist_fails(old, new, words):
    assert old in DECK
    print(f"replacing {old.strip()!r} with {new.strip()!r}")
    with pytest.raises(spice.SpiceError, match=words):
        spice.read(DECK.replace(old, new, 1), title=True)
