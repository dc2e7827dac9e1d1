"""Merging of parallel fingers in an extracted netlist (purebandfront/fingers.py)."""
from pathlib import Path

import pytest

from purebandfront.fingers import NetlistError, main, merge

CASES = Path(__file__).parent / "cases" / "fingers"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XF")]


def params(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_two_fingers_become_one_multiplied_device():
    text, fingers, count = merge((CASES / "two_fingers.spice").read_text())
    assert (fingers, count) == (4, 3)
    first = devices(text)[0]
    assert first[1:6] == ["A", "B", "C", "VSS", "sky130_fd_pr__nfet_01v8"]
    p = params(first)
    assert (p["w"], p["m"], p["mult"]) == ("2", "2", "2")
    # the turned finger's drain is C: its junctions are swapped before the mean is taken
    assert float(p["ad"]) == pytest.approx(0.29)
    assert float(p["as"]) == pytest.approx(0.58)
    assert float(p["pd"]) == pytest.approx(2.29)


def test_other_width_and_single_devices_stay_apart():
    text, _, _ = merge((CASES / "two_fingers.spice").read_text())
    widths = sorted((d[5], params(d)["w"], params(d)["m"]) for d in devices(text))
    assert widths == [("sky130_fd_pr__nfet_01v8", "2", "2"), ("sky130_fd_pr__nfet_01v8", "4", "1"),
                      ("sky130_fd_pr__pfet_01v8", "4", "1")]


def test_capacitors_and_other_elements_are_kept():
    source = (CASES / "two_fingers.spice").read_text()
    text, _, _ = merge(source)
    for line in source.splitlines():
        if line.startswith(("Cw", "X4", ".subckt", ".ends")):
            assert line in text.splitlines()


def test_unparsed_parameter_fails():
    with pytest.raises(NetlistError):
        merge("X0 A B C VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 pd 2.29 as=0.29 ps=2.29\n")


def test_missing_junction_fails():
    with pytest.raises(NetlistError):
        merge("X0 A B C VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 ps=2.29\n")


def test_already_multiplied_device_fails():
    with pytest.raises(NetlistError):
        merge("X0 A B C VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 pd=2.29 as=0.29 ps=2.29 m=2\n")


def test_netlist_without_transistors_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt cell A VSS\nCw0 A VSS 1e-15\n.ends cell\n")
    assert main(["fingers", str(source), str(tmp_path / "out.spice")]) == 1


def test_missing_file_fails(tmp_path):
    assert main(["fingers", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
