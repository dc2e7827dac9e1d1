import itertools
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from purebandfront import datasheet

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/datasheet"


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def write_curve(path, names, columns):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def make_sweeps(folder):
    for vdd in datasheet.GRID_SUPPLIES:
        for temp in datasheet.GRID_TEMPS:
            run = folder / "model/spec/model" / f"tt_temp_{temp:.1f}_vdd_{vdd}"
            run.mkdir(parents=True)
            gain = 29.8 - 0.01 * (temp - 27) + 2 * (vdd - 1.8)
            run.joinpath("cells.spice").write_text("* lo_core, extracted by the project\n")
            run.joinpath("command.log").write_text(
                f"model_gain_i_db = {gain - 0.2}\nmodel_gain_q_db = {gain - 0.1}\n"
                f"chain_gain_i_db = {gain}\nchain_gain_q_db = {gain}\n")
    frequency = np.linspace(1.5e9, 1.65e9, 31)
    for corner in datasheet.CURVE_CORNERS:
        run = folder / "curves/spec/lna_curves" / corner
        run.mkdir(parents=True)
        s11 = -25 + 0.002 * ((frequency - 1.575e9) / 1e6) ** 2
        write_curve(run / "s11.txt", ["frequency", "s11_db", "gain_db"], [frequency, s11, s11 * 0 + 17])
        write_curve(run / "nf.txt", ["frequency", "nf_db"], [frequency, 2.2 + 0 * frequency])
        run.joinpath("run.log").write_text("s11_band_db = -25\n")
        run.joinpath("cells.spice").write_text("* lna\n")
    frequency = np.logspace(6, 8, 81)
    for corner in datasheet.IF_CORNERS:
        run = folder / "curves/spec/if_response" / corner
        run.mkdir(parents=True)
        response = 62.7 - 10 * np.log10(1 + (frequency / 50e6) ** 2)
        write_curve(run / "if_response.txt", ["frequency", "zif_db"], [frequency, response])
        run.joinpath("run.log").write_text("if_pole_mhz = 50.0\n")
        run.joinpath("cells.spice").write_text("* mixer\n")


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE / "run", tmp_path / "run")
    make_sweeps(tmp_path / "sweeps")
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / datasheet.LAYOUT).write_bytes(b"")
    return tmp_path


def generate(case):
    datasheet.write(case / "run", case / "sweeps", case / "doc",
                    config=CASE / "config.toml", pending=CASE / "pending",
                    crossings=CASE / "crossings")
    return (case / "doc/datasheet.rst").read_text()


def table_row(text, parameter):
    """Cells of one row of the electrical table, the parameter first."""
    lines = text.splitlines()
    start = lines.index(f"   * - {parameter}")
    cells = [parameter]
    for line in lines[start + 1:]:
        if not line.startswith("     -"):
            break
        cells.append(line[len("     -"):].strip())
    return cells


@pytest.mark.parametrize("values", list(itertools.permutations([3.0, 1.0, 2.0])))
def test_spread_picks_min_and_max_in_any_order(values):
    low, middle, high = datasheet.spread({"tt": [2.0], "ss_hot": [values[0]],
                                          "ff_cold": [values[1], values[2]]})
    assert (low, middle, high) == (1.0, 2.0, 3.0)


def test_table_picks_min_typ_max(case):
    text = generate(case)
    # conv_gain rises from ss to ff in the file, lna_nf falls
    assert table_row(text, "Conversion gain")[1:7] == [
        "half the source EMF to each IF output, RF 1575.00 MHz", "27.9", "29.7", "31.7", "dB",
        "at least 18"]
    assert table_row(text, "LNA noise figure")[2:5] == ["1.60", "2.23", "3.00"]
    assert table_row(text, "Power-down current")[2:5] == ["0.00565", "0.0333", "5.66"]
    rejection = table_row(text, "Image rejection over mismatch")
    assert rejection[1:5] == ["untrimmed, 3 draws each at tt and ss_hot", "31.8", "38.9", "49.3"]
    cold = table_row(text, "Image rejection over mismatch, cold")
    assert cold[2:5] == ["27.1", "", "44.8"]
    assert table_row(text, "Conversion gain sigma, I output")[1:5] == [
        "sigma of 3 draws at tt", "", "0.18", ""]
    assert table_row(text, "Supply current")[1] == "EN high, LO2 running, at tt"


def test_sources_and_run_are_named(case):
    text = generate(case)
    words = " ".join(text.split())
    assert table_row(text, "Conversion gain")[-1] == "schematic, lo_core extracted"
    assert table_row(text, "LNA noise figure")[-1] == "schematic"
    assert table_row(text, "Model gain error")[-1] == "model"
    assert "whose verdict was SIGNOFF OPEN" in words
    assert ("The 1 dB point of the I output is -15.8 dBm, and the model's gain drop there differs "
            "from the chain's by at most 0.12 dB") in words
    assert "the chain's gain has fallen by 1.10 dB" in words
    assert "it leaves 0.25 to 0.8 V at -22.4 dBm at tt" in words
    assert "leaves the range below the 1 dB point" in words
    assert "``gm_rref``: gm times Rref moves" in words
    for name in datasheet.PLOTS.values():
        size = (case / "doc" / name).stat().st_size
        assert 0 < size < datasheet.PLOT_BYTES


def test_missing_values_fail(case):
    (case / "run/spec/values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="values.csv was not written"):
        generate(case)
    assert not (case / "doc/datasheet.rst").exists()


@pytest.mark.parametrize("line", [
    "conv_gain,tt,29.7,dB",
    "conv_gain,tt,29.7,dB,schematic,extra",
    "conv_gain,tt,twenty,dB,schematic",
    "conv_gain,tt,nan,dB,schematic",
    "conv_gain,somewhere else,29.7,dB,schematic",
])
def test_garbled_line_fails(case, line):
    with (case / "run/spec/values.csv").open("a") as handle:
        handle.write(line + "\n")
    with pytest.raises(datasheet.DatasheetError, match="garbled line"):
        generate(case)


def test_missing_model_figure_fails(case):
    log = case / "run/spec/model/ss_hot/command.log"
    log.write_text(log.read_text().replace("ip1db_dbm = -15.80\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="model bench at ss_hot printed no ip1db_dbm"):
        generate(case)


def test_missing_stage_figure_fails(case):
    log = case / "run/spec/model/tt/command.log"
    log.write_text(log.read_text().replace("mixer_g3_i_per_v2 = -1.0\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="printed no mixer_g3_i_per_v2"):
        generate(case)


def test_chain_points_at_both_levels():
    figures = {"chain_gain_i_db": 29.8, "chain_gain_large_i_db": 28.7,
               "compression_input_dbm": -16.0, "chain_if_cm_large_v": 0.9,
               "model_if_cm_large_v": 0.9, "if_cm_limit_dbm": -22.0}
    input_dbm, output_dbm, change = datasheet.chain_points(figures)
    # 2 mV of EMF from 100 ohm is -53 dBm, and 29.8 dB of gain on its 1 mV half EMF gives
    # 30.9 mV peak, -43.2 dBm into 10 kohm
    assert input_dbm[0] == pytest.approx(-53.01, abs=0.01)
    assert output_dbm[0] == pytest.approx(-43.21, abs=0.01)
    assert output_dbm[1] - output_dbm[0] == pytest.approx(37.01 - 1.1, abs=0.01)
    assert list(change) == pytest.approx([0.0, -1.1])


def test_missing_chain_figure_fails(case):
    log = case / "run/spec/model/tt/command.log"
    log.write_text(log.read_text().replace("chain_gain_large_i_db = 28.70\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="printed no chain_gain_large_i_db"):
        generate(case)


def test_stages_must_give_the_printed_point(case):
    log = case / "run/spec/model/tt/command.log"
    log.write_text(log.read_text().replace("ip1db_i_dbm = -15.80", "ip1db_i_dbm = -15.00"))
    with pytest.raises(datasheet.DatasheetError, match="against the model bench's ip1db_i_dbm"):
        generate(case)


def test_missing_model_run_fails(case):
    shutil.rmtree(case / "run/spec/model/ff_hot")
    with pytest.raises(datasheet.DatasheetError, match="no run at ff_hot"):
        generate(case)


def test_missing_grid_point_fails(case):
    shutil.rmtree(case / "sweeps/model/spec/model/tt_temp_85.0_vdd_1.98")
    with pytest.raises(datasheet.DatasheetError, match="at 1.98 V holds temperatures"):
        generate(case)


def test_without_the_model_module_fails(case, monkeypatch):
    monkeypatch.setitem(sys.modules, "purebandfront.model", None)
    with pytest.raises(datasheet.DatasheetError, match="purebandfront.model is not there"):
        generate(case)


def test_main_fails_plainly(tmp_path, capsys):
    assert datasheet.main([str(tmp_path / "none"), str(tmp_path), str(tmp_path)]) == 2
    assert "datasheet:" in capsys.readouterr().err


def test_supply_over_the_passives_from_the_crossings(case):
    text = " ".join(generate(case).split())
    assert "27.45 mA at most over the passives' corners (tt_low_rc," in text


def test_powerdown_names_the_largest_crossing_by_its_conditions(case):
    page = generate(case)
    text = " ".join(page.split())
    assert ("the supply current is 0.00565 to 5.66 uA at the five corners (bias bench), 7.18 uA "
            "at ss, 1.98 V, -40 C (Crossings), and higher at 1.98 V and 125 C.") in text
    assert "leakage" not in text
    assert table_row(page, "Power-down current")[1] == (
        "EN low, LO2 running, at the five corners")


def generate_with_crossings(case, tmp_path, lines):
    """The datasheet from a crossings run that holds only the given values.csv lines."""
    crossings = tmp_path / "crossings"
    (crossings / "spec").mkdir(parents=True)
    (crossings / "spec" / "values.csv").write_text(
        "\n".join(["row,where,value,unit,netlist", *lines]) + "\n")
    datasheet.write(case / "run", case / "sweeps", case / "doc",
                    config=CASE / "config.toml", pending=CASE / "pending", crossings=crossings)


def test_crossings_without_powerdown_current_are_refused(case, tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no powerdown_current"):
        generate_with_crossings(case, tmp_path, ["supply_current,tt_high_rc,21.19,mA,schematic",
                                                 "supply_current,tt_low_rc,27.45,mA,schematic"])


def test_crossings_without_both_passive_corners_are_refused(case, tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        generate_with_crossings(case, tmp_path, ["supply_current,tt_high_rc,21.19,mA,schematic"])


def test_common_mode_is_bounded_to_the_five_corners(case):
    text = " ".join(generate(case).split())
    assert "at the five sign-off corners, and lower at 1.98 V and 125 C." in text
    assert "over the corners (chain bench)" not in text
    assert ("These corners never pair 1.98 V with 125 C, where the IF common mode falls below the "
            "range given here and the power-down current rises above it:") in text
