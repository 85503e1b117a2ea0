"""No row of signoff/pending names an accuracy check; those fail CI instead."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"

# signoff's arcs and reference, our unseen-point and kit median disable checks, and our Z capacitance, power,
# mapping, Verilog, OpenSTA view, SDF and Icarus playback checks
ACCURACY_CHECKS = ("arcs", "reference", "unseen", "kit-median", "z-capacitance", "power", "leakage", "energy",
                   "mapping", "verilog", "sta-view", "sdf", "icarus", "paths")


def keys(text):
    """The first word of each row that is neither blank nor a comment; each must be NAME:CHECK or NAME:CHECK:ITEM.

    An ITEM may hold colons of its own, as the release 0.1 rows (ITEM:CORNER) do.
    """
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        key = stripped.split()[0]
        parts = key.split(":", 2)
        if len(parts) < 2 or not all(parts):
            raise ValueError(f"line {number}: key {key!r} is not NAME:CHECK or NAME:CHECK:ITEM")
        found.append(key)
    return found


def accuracy_rows(text):
    """Keys whose CHECK part names an accuracy check."""
    return [key for key in keys(text) if key.split(":")[1].lower() in ACCURACY_CHECKS]


def test_pending_names_no_accuracy_check():
    text = PENDING.read_text()
    assert keys(text), "signoff/pending has no rows"
    assert accuracy_rows(text) == []


def test_rows_for_parts_not_built_are_allowed():
    text = "# later releases\nubet:corner:ss                  not built yet: ss timing corner\n"
    assert keys(text) == ["ubet:corner:ss"]
    assert accuracy_rows(text) == []
    assert accuracy_rows("ubet:paths:timed                made-up row\n") == ["ubet:paths:timed"]


def test_an_item_may_hold_a_colon():
    text = "ubet:stretch:VTN10x013:ss               0.5520 V against a maximum of 0.55\n"
    assert keys(text) == ["ubet:stretch:VTN10x013:ss"]
    assert accuracy_rows(text) == []
    assert accuracy_rows("ubet:unseen:sg13g2_ebufn_2:rise    made-up row\n") == ["ubet:unseen:sg13g2_ebufn_2:rise"]


@pytest.mark.parametrize("row", [
    "tristate:arcs:x                 made-up row",
    "ubet:unseen:x                   made-up row",
    "ubet:kit-median                 made-up row",
    "tristate:reference:x            made-up row",
    "  ubet:Unseen:x                 made-up row, indented and capitalised",
    "ubet:sdf:bus                    made-up row",
    "ubet:icarus:playback            made-up row",
    "ubet:paths:timed                made-up row",
], ids=["signoff-arcs", "unseen", "kit-median", "signoff-reference", "indented", "sdf", "icarus", "paths"])
def test_a_row_naming_an_accuracy_check_is_caught(row):
    text = f"# made-up list\nubet:corner:ss                  not built yet\n{row}\n"
    assert accuracy_rows(text) == [row.split()[0]]


@pytest.mark.parametrize("row", ["ubet", "ubet:", ":arcs", "ubet:arcs:", "ubet::x"],
                         ids=["one-part", "empty-check", "empty-name", "empty-item", "empty-middle"])
def test_a_garbled_key_fails(row):
    with pytest.raises(ValueError, match="is not NAME:CHECK or NAME:CHECK:ITEM"):
        accuracy_rows(f"{row}    made-up row\n")
