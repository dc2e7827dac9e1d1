"""Per-length capacitance read from the extracted test lines (layout/wire_lines.py)."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "wire_lines"

spec = importlib.util.spec_from_file_location("wire_lines", ROOT / "layout" / "wire_lines.py")
wire_lines = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wire_lines)


def test_figures_recovered_and_ends_drop_out():
    figures = wire_lines.per_length(wire_lines.read(CASES / "lines.spice"))
    assert list(figures) == [name for name, *_ in wire_lines.LINES]
    for index, value in enumerate(figures.values()):
        assert value == pytest.approx(0.05 + 0.01 * index, abs=1e-6)


def test_coupling_counts_on_both_lines(tmp_path):
    netlist = tmp_path / "coupled.spice"
    netlist.write_text("C0 M3W2_100 M3W2_300 4f\nC1 M3W2_300 VSS 20f\n")
    totals = wire_lines.read(netlist)
    assert totals["M3W2_100"] == pytest.approx(4.0)
    assert totals["M3W2_300"] == pytest.approx(24.0)


def test_lengths_in_the_wrong_order_give_the_wrong_sign(tmp_path):
    swapped = (CASES / "lines.spice").read_text().replace("_100 ", "_x ").replace("_300 ", "_100 ")
    netlist = tmp_path / "swapped.spice"
    netlist.write_text(swapped.replace("_x ", "_300 "))
    figures = wire_lines.per_length(wire_lines.read(netlist))
    assert figures["m1w05"] == pytest.approx(-0.05, abs=1e-6)


def test_missing_line_fails(tmp_path):
    text = (CASES / "lines.spice").read_text()
    netlist = tmp_path / "short.spice"
    netlist.write_text("\n".join(line for line in text.splitlines() if "M3W4_300" not in line))
    with pytest.raises(KeyError, match="M3W4_300"):
        wire_lines.per_length(wire_lines.read(netlist))


def test_garbled_value_fails(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text("C0 M1W05_100 VSS 1.2x\n")
    with pytest.raises(ValueError):
        wire_lines.read(netlist)
