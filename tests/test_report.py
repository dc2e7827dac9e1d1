import shutil
from pathlib import Path

import pytest

from purebandfront import report

ROOT = Path(__file__).resolve().parents[1]
CASE = Path("tests/cases/report")


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_table_places_values_by_corner():
    header, lines = report.table(CASE / "run", CASE / "config.toml")
    assert header == ["Row", "Limit", "Unit", "tt", "ss_hot", "Netlist", "Status"]
    rows = {line[0]: line for line in lines}
    assert rows["conv_gain"][3:5] == ["29.25", "27.97"]
    assert rows["image_rejection"][3] == "38.4 to 45.1"
    assert rows["image_rejection"][1] == "at least 30, 3 draws"
    assert rows["if_common_mode"][1] == "at least 0.25, at most 0.8"
    assert rows["if_common_mode"][3] == "0.474 to 0.476"
    assert rows["bias_startup"][-1] == "not measured"
    assert rows["gain_sigma"][3] == "0.173"
    assert rows["gain_sigma"][1] == "at most 0.25, 3 draws (sigma)"
    assert [line[0] for line in lines] == [
        "conv_gain", "image_rejection", "bias_startup", "if_common_mode", "gain_sigma"]


def test_readme_section_is_replaced(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# Title\n\n{report.README_BEGIN}\nold\n{report.README_END}\n\nTail\n")
    report.readme(CASE / "run", CASE / "config.toml", readme)
    text = readme.read_text()
    assert "old" not in text
    assert "| conv_gain | at least 18 | dB | 29.25 | 27.97 | schematic |" in text
    assert text.startswith("# Title") and text.endswith("Tail\n")


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# Title\n")
    with pytest.raises(report.ReportError):
        report.readme(CASE / "run", CASE / "config.toml", readme)


def test_missing_values_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    shutil.copy(CASE / "run/spec/table.md", tmp_path / "spec")
    with pytest.raises(report.ReportError, match="was not written"):
        report.table(tmp_path, CASE / "config.toml")


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\nconv_gain,tt,nan-ish,dB,schematic\n",
    "row,where,value\nconv_gain,tt,29.2\n",
    "row,where,value,unit,netlist\n",
])
def test_garbled_values_fail(tmp_path, text):
    (tmp_path / "spec").mkdir()
    shutil.copy(CASE / "run/spec/table.md", tmp_path / "spec")
    (tmp_path / "spec/values.csv").write_text(text)
    with pytest.raises(report.ReportError):
        report.table(tmp_path, CASE / "config.toml")


def test_garbled_table_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    shutil.copy(CASE / "run/spec/values.csv", tmp_path / "spec")
    (tmp_path / "spec/table.md").write_text("| a | b |\n|---|---|\n| short | row |\n")
    with pytest.raises(report.ReportError, match="unparsed"):
        report.table(tmp_path, CASE / "config.toml")


def test_config_with_a_list_of_includes():
    rows, corners = report.read_config(CASE / "two_includes.toml")
    assert [row["name"] for row in rows][-2:] == ["if_common_mode", "gain_sigma"]
    assert corners[-1] == "ss_cold_1v98"
    assert corners.count("ss_cold_1v98") == 1


def test_pex_page_compares_both_netlists(tmp_path):
    for name, value in (("magic", "0.4545"), ("merged", "0.4552")):
        folder = tmp_path / name / "spec" / "lo" / "ss_cold"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"phase_error_deg = {value}\nnot a figure line\n")
        (tmp_path / name / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    out = tmp_path / "pex.rst"
    report.pex_page(tmp_path / "magic", tmp_path / "merged", out)
    text = out.read_text()
    assert "0.4545" in text and "0.4552" in text and "0.0007" in text
    assert "not measured" in text  # the other figures are missing from both logs


def test_pex_page_without_runs_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.pex_page(tmp_path / "magic", tmp_path / "merged", tmp_path / "pex.rst")


def test_an_escaped_bar_inside_a_cell_is_kept(tmp_path):
    from purebandfront.report import read_status
    table = tmp_path / "table.md"
    table.write_text("| a | b | c | d | e | f | g | h |\n|---|---|---|---|---|---|---|---|\n"
                     "| largest \\|model - chain\\| | at most 0.5 | 0.1 | dB | tt | 0.1 | 0.1 | met |\n")
    assert read_status(table) == {"largest |model - chain|": "met"}
