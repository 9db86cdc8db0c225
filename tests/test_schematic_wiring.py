"""Wiring checks of the schematic writer."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "xschem" / "generators"))

from schematic import Schematic  # noqa: E402


def sheet():
    # A on the left, B on the right, one capacitor between them
    schematic = Schematic([("ipin", "A"), ("opin", "B")], "test", placed={"A": (0, 0, 0, 0), "B": (200, 0, 0, 0)})
    schematic.capacitor("C1", 130, 0, "A", "B", 1, 1, side="left")
    return schematic


def settle(schematic):
    schematic.connect()
    schematic.check()


def test_wired_capacitor_passes():
    schematic = sheet()
    schematic.wire("A", (0, 0), (100, 0))
    schematic.wire("B", (160, 0), (200, 0))
    settle(schematic)


def test_wire_over_a_pin_of_another_net_fails():
    schematic = sheet()
    schematic.wire("A", (0, 0), (100, 0))
    schematic.wire("B", (160, 0), (200, 0))
    schematic.wire("A", (160, 50), (160, -50))
    with pytest.raises(ValueError, match="meets"):
        settle(schematic)


def test_unnamed_net_fails():
    schematic = sheet()
    schematic.wire("A", (0, 0), (100, 0))
    schematic.wire("B", (160, 0), (200, 0))
    schematic.capacitor("C2", 130, 100, "A", "M", 1, 1, side="left")
    schematic.wire("A", (100, 0), (100, 100))
    schematic.wire("M", (160, 100), (180, 100), (180, 150))
    schematic.capacitor("C3", 180, 180, "M", "B", 1, 1, side="up")
    schematic.label(180, 210, "B")
    with pytest.raises(ValueError, match="no label"):
        settle(schematic)


def test_open_wire_end_fails():
    schematic = sheet()
    schematic.wire("A", (0, 0), (100, 0))
    schematic.wire("B", (160, 0), (200, 0), (200, 80))
    with pytest.raises(ValueError, match="ends open"):
        settle(schematic)


def test_floating_pin_fails():
    schematic = sheet()
    schematic.wire("A", (0, 0), (100, 0))
    with pytest.raises(ValueError, match="not connected"):
        settle(schematic)


def test_joints_become_end_points():
    schematic = sheet()
    schematic.wire("A", (0, 0), (100, 0))
    schematic.wire("B", (160, 0), (200, 0))
    schematic.wire("A", (50, 0), (50, 40))
    schematic.label(50, 40, "A")
    settle(schematic)
    assert ((0, 0), (50, 0), "A") in schematic.wires
    assert ((50, 0), (100, 0), "A") in schematic.wires
