"""The groups whose mismatch purebandfront.shares switches off, on a small netlist."""

from pathlib import Path

import pytest

from purebandfront.mismatch import MismatchError
from purebandfront.shares import GROUPS, OFF, switch_off

CELLS = (Path(__file__).parent / "cases" / "shares" / "cells.spice").read_text()
# the device of each group in the case netlist
EXPECTED = {"converter pair": "XF0", "converter mirror": "XF1", "converter tail": "XF2",
            "inverter 2": "XF3", "inverter 3": "XF4", "inverter 4": "XF5",
            "gate driver": "XF6 XF7", "divider": "XF8", "quad switches": "XF9",
            "mixers": "xgmp", "bias and lo_bias": "xm1"}


def switched(text):
    return sorted(line.split()[0] for line in text.splitlines() if OFF in line)


@pytest.mark.parametrize("group", GROUPS)
def test_each_group_switches_off_its_own_devices_only(group):
    assert switched(switch_off(CELLS, group)) == sorted(EXPECTED[group].split())


def test_other_lines_are_kept_as_they_were():
    out = switch_off(CELLS, "converter tail").splitlines()
    kept = [a for a, b in zip(CELLS.splitlines(), out) if a == b]
    assert len(out) == len(CELLS.splitlines()) and len(kept) == len(out) - 1


def test_a_group_with_no_device_is_refused():
    with pytest.raises(MismatchError):
        switch_off(CELLS.replace("xgmp", "* xgmp"), "mixers")
