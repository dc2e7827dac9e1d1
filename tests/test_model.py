import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from purebandfront import model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


bench = load_bench()


# compression of a known stage

STAGE = model.OddStage(7.0, -40.0, -300.0)


def one_db_input(stage):
    """Input amplitude where the stage is 1 dB under its small-signal line, by bisection."""
    return brentq(lambda x: model.db20(stage(x) / (stage.gain * x)) + 1, 1e-6, 0.2, xtol=1e-12)


def test_known_stage_recovered():
    x = np.array([0.005, 0.03, 0.06, 0.1, 0.15])
    fitted, worst_db = model.fit_stage(x, STAGE(x))
    assert worst_db < 1e-6
    assert abs(model.db20(fitted.gain / STAGE.gain)) < 0.1

    expected = one_db_input(STAGE)
    found = model.input_compression([fitted], top=x[-1])
    assert abs(model.db20(found / expected)) < 0.1


def test_known_stage_from_five_levels_in_any_order():
    x = np.array([0.15, 0.004, 0.06, 0.1, 0.03])
    fitted, _ = model.fit_stage(x, STAGE(x))
    assert abs(model.db20(fitted.gain / STAGE.gain)) < 0.1
    found = model.input_compression([fitted], top=0.15)
    assert abs(model.db20(found / one_db_input(STAGE))) < 0.1


def test_three_levels_are_refused():
    x = np.array([0.004, 0.06, 0.15])
    with pytest.raises(model.ModelError):
        model.fit_stage(x, STAGE(x))


# This stage expands by 0.27 dB before its fifth-order term compresses it by 0.46 dB. A
# third-order fit misses its levels by 0.25 dB, while the fifth-order fit describes it exactly.
FIFTH = model.OddStage(7.0, 60.0, -4000.0)
FIFTH_LEVELS = np.array([0.01, 0.05, 0.08, 0.11, 0.14])


def test_fifth_order_stage_fitted_to_third_order_is_refused():
    with pytest.raises(model.ModelError, match="misses a level"):
        model.fit_stage(FIFTH_LEVELS, FIFTH(FIFTH_LEVELS), order=3)


def test_fifth_order_stage_fitted_to_fifth_order_passes():
    fitted, worst_db = model.fit_stage(FIFTH_LEVELS, FIFTH(FIFTH_LEVELS), order=5)
    assert worst_db < 1e-6
    assert fitted.g5 == pytest.approx(-4000.0, rel=1e-6)


def test_third_order_stage_fitted_to_third_order_passes():
    stage = model.OddStage(7.0, -40.0, 0.0)
    fitted, worst_db = model.fit_stage(FIFTH_LEVELS, stage(FIFTH_LEVELS), order=3)
    assert worst_db < 1e-6
    assert fitted.g3 == pytest.approx(-40.0, rel=1e-6)
    assert fitted.g5 == 0.0


def test_gain_drop_of_a_known_stage():
    x = one_db_input(STAGE)
    assert model.gain_drop_db([STAGE], x) == pytest.approx(1.0, abs=1e-6)


def test_level_curve_and_its_crossing():
    def level(amplitude):
        return 0.48 + 5.0 * amplitude**2 - 2.0 * amplitude**4

    x = np.array([0.008, 0.15, 0.3, 0.45, 0.6])
    curve = model.level_curve(x, level(x))
    assert np.allclose(curve(x), level(x))
    assert float(curve(0.001)) == pytest.approx(level(0.008))
    stage = model.OddStage(7.0, 0.0, 0.0)
    crossing = model.level_crossing(stage, curve, 0.8, top=0.6 / 7.0)
    assert float(level(7.0 * crossing)) == pytest.approx(0.8, abs=0.01)
    assert model.level_crossing(stage, curve, 3.0, top=0.6 / 7.0) is None


def test_level_that_flattens_is_followed():
    x = np.array([0.008, 0.15, 0.3, 0.45, 0.6])
    measured = np.array([0.482, 0.596, 0.831, 1.031, 1.170])
    curve = model.level_curve(x, measured)
    assert np.allclose(curve(x), measured)
    middle = curve(np.linspace(0.008, 0.6, 50))
    assert np.all(np.diff(middle) >= 0)


def test_level_outside_its_amplitudes_is_refused():
    x = np.array([0.008, 0.15, 0.3, 0.45, 0.6])
    curve = model.level_curve(x, np.array([0.48, 0.6, 0.8, 0.9, 1.0]))
    with pytest.raises(model.ModelError):
        curve(0.7)
    with pytest.raises(model.ModelError):
        model.level_curve(x[::-1], np.array([0.48, 0.6, 0.8, 0.9, 1.0]))
    with pytest.raises(model.ModelError):
        model.level_curve(x[:3], np.array([0.48, 0.6, 0.8]))


def test_soft_limiter_recovered_within_its_levels():
    x = np.array([0.005, 0.05, 0.08, 0.11, 0.14])

    def limiter(amplitude):
        return 0.9 * np.tanh(7.0 * amplitude / 0.9)

    fitted, _ = model.fit_stage(x, limiter(x))
    assert abs(model.db20(fitted.gain / 7.0)) < 0.1
    expected = brentq(lambda a: model.db20(limiter(a) / (7.0 * a)) + 1, 1e-4, 0.14)
    found = model.input_compression([fitted], top=x[-1])
    assert abs(model.db20(found / expected)) < 0.1


def test_cascade_compresses_earlier_than_either_stage():
    first = model.OddStage(7.0, -20.0, 0.0)
    second = model.OddStage(4.0, -40.0, 0.0)
    cascade = model.input_compression([first, second], top=0.2)
    second_alone = one_db_input(second) / 7.0
    assert cascade < second_alone
    assert abs(model.db20(cascade / second_alone)) < 1.0


def test_first_crossing_of_an_expanding_stage():
    # gain rises 0.5 dB, falls through -1 dB, recovers: the first crossing counts
    stage = model.OddStage(1.0, 10.0, -400.0)
    found = model.input_compression([stage], top=0.3)
    assert model.db20(stage(found) / found) == pytest.approx(-1.0, abs=1e-6)
    assert found < 0.2


def test_compression_outside_the_levels_fails():
    with pytest.raises(model.ModelError):
        model.input_compression([model.OddStage(7.0, -1.0, 0.0)], top=0.01)


def test_stage_that_misses_its_levels_is_refused():
    x = np.array([0.01, 0.05, 0.1, 0.15, 0.2])
    y = 7.0 * x * np.array([1.0, 1.3, 0.8, 1.3, 0.7])
    with pytest.raises(model.ModelError):
        model.fit_stage(x, y)


def test_available_power():
    # 0 dBm from 100 ohm: EMF 0.894 V peak, half EMF 0.447 V
    assert abs(model.available_power_dbm(math.sqrt(0.2))) < 1e-9


# gain equations

def test_mixer_gain_is_two_over_pi_gm_eta_rl():
    parameters = model.MixerParameters(
        gm_mix_ms=10.0, coupling=1.0, eta=1.0, commutation=1.0, rl_ohm=1e3, c_if_pf=0.0
    )
    load = 1 / (1 / 1e3 + 2 / 10e3)
    assert model.mixer_gain(parameters, frequency=1.0) == pytest.approx(2 / math.pi * 10e-3 * load, rel=1e-9)
    assert model.if_pole(parameters) == pytest.approx(1 / (2 * math.pi * load * 4e-12), rel=1e-9)


def test_damped_load_fit_recovers_its_resistors():
    frequency = np.linspace(1.2e9, 2.0e9, 21)
    impedance = model.damped_load(frequency, 7.0, 8.0, 105.0, 17.0, 1.3)
    r_par, r_ser, c_load, rms = model.fit_damped_load(frequency, impedance, 7.0, 8.0)
    assert r_par == pytest.approx(105.0, rel=1e-4)
    assert r_ser == pytest.approx(17.0, rel=1e-4)
    assert c_load == pytest.approx(1.3, rel=1e-4)
    assert rms < 1e-6


def test_image_rejection_from_gain_and_phase():
    # 1 degree alone gives about 41.2 dB; a 0.1 dB gain error alone about 44.8 dB
    assert model.image_rejection_db(0.0, 1.0) == pytest.approx(41.18, abs=0.01)
    assert model.image_rejection_db(0.1, 0.0) == pytest.approx(44.79, abs=0.01)


def test_noise_factor_of_a_noiseless_mixer_is_the_lna():
    tiny = 1e-40
    factor = model.dsb_noise_factor(3.0, 3.5, tiny, tiny, 4.0)
    assert 10 * math.log10(factor) == pytest.approx(3.0, abs=1e-9)


# worst picks, both orders

def test_worst_gain_error_both_orders():
    model_db = {"i": 30.0, "q": 29.0}
    assert model.worst_gain_error(model_db, {"i": 29.6, "q": 29.8}) == ("q", pytest.approx(0.8))
    assert model.worst_gain_error(model_db, {"i": 29.2, "q": 29.1}) == ("i", pytest.approx(0.8))


def test_lowest_compression_both_orders():
    assert model.lowest({"i": -20.0, "q": -21.5}) == ("q", -21.5)
    assert model.lowest({"i": -21.5, "q": -20.0}) == ("i", -21.5)


# missing or garbled block results

@pytest.mark.parametrize("case", ["ac_garbled.txt", "ac_nan.txt", "ac_missing_column.txt", "absent.txt"])
def test_bad_ac_file_fails(case):
    with pytest.raises(bench.BenchError):
        bench.read_complex(CASES / case, ("vout", "vgs"))


def test_good_ac_file_reads():
    columns = bench.read_complex(CASES / "ac_good.txt", ("vout", "vgs"))
    assert columns["vout"][0] == pytest.approx(-2.89007497 - 1.99435693j)


@pytest.mark.parametrize("name", ["gm_n", "lna_nf_db", "s11_db"])
def test_bad_or_missing_measure_fails(name):
    log = (CASES / "lna_log.txt").read_text()
    with pytest.raises(bench.BenchError):
        bench.echoed(log, name, "lna")


def test_nan_parameter_fails():
    with pytest.raises(model.ModelError):
        model.fit_stage([0.01, 0.1, math.nan], [0.07, 0.6, 0.8])
    with pytest.raises(model.ModelError):
        model.check_parameters(
            model.MixerParameters(10.0, 1.0, math.nan, 1.0, 1e3, 0.5)
        )


def test_bench_without_its_environment_exits_non_zero(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "model.py")],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode != 0
    assert result.stdout == ""


def test_bench_with_a_missing_netlist_exits_non_zero(tmp_path):
    environment = dict(os.environ)
    environment.update(
        SIGNOFF_HEADER=str(tmp_path / "header.spice"),
        SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
        SIGNOFF_DIR=str(tmp_path),
        SIGNOFF_TEMP="27",
    )
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "model.py")],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode != 0
    assert result.stdout == ""


def test_seventh_order_needs_six_levels_and_recovers_its_stage():
    stage = model.OddStage(7.0, -10.0, 20.0, -80.0)
    x = np.array([0.008, 0.15, 0.3, 0.45, 0.525, 0.6])
    fitted, worst = model.fit_stage(x, stage(x), order=7)
    assert worst < 1e-6
    assert fitted.g7 == pytest.approx(-80.0, rel=1e-4)
    with pytest.raises(model.ModelError):
        model.fit_stage(x[:5], stage(x[:5]), order=7)
    with pytest.raises(model.ModelError):
        model.fit_stage(x, stage(x), order=5)
