import math

import pytest

from purebandfront import mismatch


def write_draw(run, corner, sample, irr, gain, phase):
    folder = run / "spec" / "irr" / f"{corner}_sample_{sample}"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(
        f"irr_db = {irr}\ngain_error_db = {gain}\nphase_error_deg = {phase}\n")


def test_summary_of_known_draws(tmp_path):
    write_draw(tmp_path, "ss_hot", 1, 40.0, 0.1, -1.0)
    write_draw(tmp_path, "ss_hot", 2, 31.5, -0.1, 1.0)
    write_draw(tmp_path, "ss_hot", 3, 45.0, 0.0, 0.0)
    write_draw(tmp_path, "ss_cold", 1, 50.0, 0.02, 0.5)
    write_draw(tmp_path, "ss_cold", 2, 52.0, 0.02, 0.5)
    draws, refused = mismatch.read_run(tmp_path)
    assert refused == {}
    hot = mismatch.summary(draws["ss_hot"])
    assert hot["draws"] == 3
    assert hot["worst_irr_db"] == 31.5 and hot["worst_sample"] == 2
    assert hot["sigma_gain_error_db"] == pytest.approx(0.1)
    assert hot["sigma_phase_error_deg"] == pytest.approx(1.0)
    cold = mismatch.summary(draws["ss_cold"])
    assert cold["sigma_phase_error_deg"] == 0
    assert cold["worst_irr_db"] == 50.0


@pytest.mark.parametrize("order", [(30.0, 40.0), (40.0, 30.0)])
def test_worst_pick_in_both_orders(tmp_path, order):
    for sample, irr in enumerate(order, 1):
        write_draw(tmp_path, "tt", sample, irr, 0.0, 0.0)
    result = mismatch.summary(mismatch.read_run(tmp_path)[0]["tt"])
    assert result["worst_irr_db"] == 30.0
    assert result["worst_sample"] == order.index(30.0) + 1


def test_empty_run_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no irr draws"):
        mismatch.read_run(tmp_path)


def test_missing_log_fails(tmp_path):
    (tmp_path / "spec" / "irr" / "tt_sample_1").mkdir(parents=True)
    with pytest.raises(mismatch.MismatchError, match="was not written"):
        mismatch.read_run(tmp_path)


@pytest.mark.parametrize("text", [
    "irr_db = 40\ngain_error_db = 0.1\n",
    "irr_db = 40\ngain_error_db = 0.1\nphase_error_deg = abc\n",
    "irr_db = nan\ngain_error_db = 0.1\nphase_error_deg = 0.2\n",
    "irr_db = 40\nsomething odd\ngain_error_db = 0.1\nphase_error_deg = 0.2\n",
])
def test_garbled_log_fails(tmp_path, text):
    folder = tmp_path / "spec" / "irr" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_run(tmp_path)


def test_one_draw_has_no_sigma(tmp_path):
    write_draw(tmp_path, "tt", 1, 40.0, 0.0, 0.0)
    with pytest.raises(mismatch.MismatchError):
        mismatch.summary(mismatch.read_run(tmp_path)[0]["tt"])


def test_refused_draw_is_listed_and_fails(tmp_path):
    write_draw(tmp_path, "ss_hot", 1, 40.0, 0.1, -1.0)
    write_draw(tmp_path, "ss_hot", 2, 35.0, -0.1, 1.0)
    folder = tmp_path / "spec" / "irr" / "ss_hot_sample_3"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("post: not settled: ifi phase moves 0.4 degree\n")
    draws, refused = mismatch.read_run(tmp_path)
    assert [sample for sample, _ in draws["ss_hot"]] == [1, 2]
    assert refused == {"ss_hot": [(3, "not settled: ifi phase moves 0.4 degree")]}
    out = tmp_path / "page.rst"
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    assert mismatch.main([str(tmp_path), str(out)]) == 2
    text = out.read_text()
    assert "ss_hot, draw 3: not settled" in text
    assert "35.00" in text
