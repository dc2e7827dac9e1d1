import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from purebandfront.extract import (
    F_IF,
    F_LO,
    F_RF,
    T_IF,
    ExtractionError,
    measure_file,
    phasor,
    read_wrdata,
    worst_corner,
)

ROOT = Path(__file__).resolve().parents[1]
SETTLE = 30e-9
EMF = 2e-3
GAIN_DB = 26.0
LNA_GAIN_DB = 17.0
GAIN_ERROR_DB = 0.5
PHASE_ERROR_DEG = 3.0


# synthetic transients

def transient_times(stop, seed=1):
    """Time points as ngspice gives them: random steps up to 5 ps, bunched at every LO edge."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5e-12, 5e-12, int(stop / 0.5e-12) + 10)
    base = np.cumsum(steps)
    base = base[base < stop]

    # Breakpoint restarts put steps far below the 1 fs print resolution, so some times repeat.
    edges = np.arange(0.25, stop * 2 * F_LO * 2, 1.0) / (2 * F_LO * 2)
    offsets = np.array([0.0, 2e-16, 5e-16, 1e-14, 1e-13, 5e-13])
    bunched = (edges[:, None] + offsets[None, :]).ravel()
    bunched = bunched[bunched < stop]
    return np.concatenate(([0.0], np.sort(np.concatenate((base, bunched))), [stop]))


def synthetic(
    span=2 * T_IF,
    gain_error_db=GAIN_ERROR_DB,
    phase_error_deg=PHASE_ERROR_DEG,
    tone_start=None,
    first_gain_step_db=0.0,
    first_phase_step_deg=0.0,
    max_step=None,
):
    """emf, ifi and ifq of a mixer pair of known gain and I/Q error, with DC and LO ripple."""
    stop = SETTLE + span
    if max_step is None:
        t = transient_times(stop)
    else:
        t = np.linspace(0, stop, int(math.ceil(stop / max_step)) + 1)
    w_rf, w_lo, w_if = (2 * math.pi * f for f in (F_RF, F_LO, F_IF))

    amplitude_i = 10 ** (GAIN_DB / 20) * EMF / 2
    amplitude_q = amplitude_i * 10 ** (gain_error_db / 20)
    phase_i = 1.1
    phase_q = phase_i + math.radians(90 + phase_error_deg)

    # disturbed first period
    first = t < stop - T_IF
    scale = np.where(first, 10 ** (first_gain_step_db / 20), 1.0)
    shift = np.where(first, math.radians(first_phase_step_deg), 0.0)
    envelope = scale if tone_start is None else scale * (t >= tone_start)

    emf = EMF * np.cos(w_rf * t + 0.3)
    ifi = (
        envelope * amplitude_i * np.cos(w_if * t + phase_i + shift)
        + 0.12
        + 0.03 * np.cos(w_lo * t + 0.4)
        + 0.01 * np.cos(2 * w_lo * t + 1.3)
        + 1e-3 * np.cos(w_rf * t)
    )
    ifq = (
        envelope * amplitude_q * np.cos(w_if * t + phase_q + shift)
        + 0.11
        + 0.03 * np.cos(w_lo * t + 0.4 + math.pi / 2)
        + 0.01 * np.cos(2 * w_lo * t + 2.1)
        + 1e-3 * np.sin(w_rf * t)
    )
    rfo = 10 ** (LNA_GAIN_DB / 20) * EMF / 2 * np.cos(w_rf * t + 0.9) + 0.02 * np.cos(w_lo * t)
    return {"time": t, "emf": emf, "ifi": ifi, "ifq": ifq, "rfo": rfo}


def write_wrdata(path, record, order=("time", "emf", "ifi", "ifq")):
    """Write columns in the layout of ngspice 45's wrdata with wr_singlescale and wr_vecnames."""
    header = "".join(f" {name:<15}" for name in order)
    data = np.column_stack([record[name] for name in order])
    np.savetxt(path, data, fmt="% .8e ", delimiter="", header=header, comments="")
    return path


def expected_irr_db(gain_error_db, phase_error_deg):
    g = 10 ** (gain_error_db / 20)
    c = math.cos(math.radians(phase_error_deg))
    return 10 * math.log10((1 + 2 * g * c + g * g) / (1 - 2 * g * c + g * g))


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return write_wrdata(
        tmp_path_factory.mktemp("nominal") / "if.txt",
        synthetic(),
        order=("time", "emf", "ifi", "ifq", "rfo"),
    )


# reader

def test_reader_follows_header_order(tmp_path):
    text = (
        " time            ifq             emf             ifi            \n"
        " 0.00000000e+00 -1.00000000e-01  0.00000000e+00  1.00000000e-01 \n"
        " 5.00000000e-14 -1.00002474e-01  4.94800823e-04  1.00002474e-01 \n"
    )
    path = tmp_path / "if.txt"
    path.write_text(text)
    record = read_wrdata(path)
    assert record["time"].tolist() == [0.0, 5e-14]
    assert record["ifq"].tolist() == [-0.1, -0.100002474]
    assert record["emf"].tolist() == [0.0, 4.94800823e-4]
    assert record["ifi"].tolist() == [0.1, 0.100002474]


GOOD_ROWS = [
    " time            emf             ifi             ifq            ",
    " 0.00000000e+00  0.00000000e+00  1.00000000e-01 -1.00000000e-01 ",
    " 5.00000000e-14  4.94800823e-04  1.00002474e-01 -1.00002474e-01 ",
    " 1.00000000e-13  9.89601524e-04  1.00004948e-01 -1.00004948e-01 ",
    " 2.00000000e-13  1.97920208e-03  1.00009896e-01 -1.00009896e-01 ",
]


@pytest.mark.parametrize(
    "line, replacement, message",
    [
        (2, " 5.00000000e-14  4.9480x823e-04  1.00002474e-01 -1.00002474e-01 ", "not a number"),
        (2, " 5.00000000e-14  4.94800823e-04  1.00002474e-01", "3 fields"),
        (3, " 1.00000000e-13  nan  1.00004948e-01 -1.00004948e-01 ", "non-finite"),
        (3, " 4.00000000e-14  9.89601524e-04  1.00004948e-01 -1.00004948e-01 ", "line 4: time runs"),
        (0, " time            emf             ifi             ifx            ", "no column ifq"),
        (0, " time            emf             time            ifi             ifq", "more than once"),
    ],
    ids=["letter", "short-row", "nan", "backwards", "no-ifq", "pairs-layout"],
)
def test_garbled_file_fails(tmp_path, line, replacement, message):
    rows = list(GOOD_ROWS)
    rows[line] = replacement
    path = tmp_path / "if.txt"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(ExtractionError, match=message):
        measure_file(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "if.txt"
    path.write_text("\n")
    with pytest.raises(ExtractionError, match="empty"):
        measure_file(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ExtractionError, match="was not written"):
        measure_file(tmp_path / "if.txt")


# coherent DFT

def test_phasor_reads_tone_and_rejects_lo():
    t = transient_times(2 * T_IF, seed=3)
    start, stop = T_IF / 3, T_IF / 3 + T_IF
    w_if, w_lo = 2 * math.pi * F_IF, 2 * math.pi * F_LO

    tone = phasor(t, 0.02 * np.cos(w_if * t + 0.7), F_IF, start, stop)
    assert abs(tone) == pytest.approx(0.02, rel=1e-6)
    assert np.angle(tone) == pytest.approx(0.7 + 2 * math.pi / 3, abs=1e-6)

    rf = phasor(t, 1e-3 * np.sin(2 * math.pi * F_RF * t), F_RF, start, stop)
    assert abs(rf) == pytest.approx(1e-3, rel=5e-4)

    ripple = 0.5 + 0.03 * np.cos(w_lo * t + 0.4) + 0.01 * np.cos(2 * w_lo * t)
    assert abs(phasor(t, ripple, F_IF, start, stop)) < 1e-7


# gain and I/Q error

def test_known_pair_is_recovered(nominal):
    result = measure_file(nominal)
    assert result.gain_i_db == pytest.approx(GAIN_DB, abs=0.005)
    assert result.gain_q_db == pytest.approx(GAIN_DB + GAIN_ERROR_DB, abs=0.005)
    assert result.gain_error_db == pytest.approx(GAIN_ERROR_DB, abs=0.002)
    assert result.phase_error_deg == pytest.approx(PHASE_ERROR_DEG, abs=0.01)
    assert result.sideband == 1
    assert result.irr_db == pytest.approx(expected_irr_db(GAIN_ERROR_DB, PHASE_ERROR_DEG), abs=0.02)
    assert 20 < result.irr_db < 35


def test_swapped_outputs_flip_phase_error_and_irr(tmp_path):
    record = synthetic()
    record["ifi"], record["ifq"] = record["ifq"], record["ifi"]
    result = measure_file(write_wrdata(tmp_path / "if.txt", record))
    assert result.sideband == -1
    assert result.phase_error_deg == pytest.approx(-PHASE_ERROR_DEG, abs=0.01)
    assert result.gain_error_db == pytest.approx(-GAIN_ERROR_DB, abs=0.002)
    assert result.gain_i_db == pytest.approx(GAIN_DB + GAIN_ERROR_DB, abs=0.005)
    assert result.irr_db == pytest.approx(-expected_irr_db(GAIN_ERROR_DB, PHASE_ERROR_DEG), abs=0.02)


def test_negative_phase_error_keeps_its_sign(tmp_path):
    record = synthetic(gain_error_db=-0.3, phase_error_deg=-1.5)
    result = measure_file(write_wrdata(tmp_path / "if.txt", record))
    assert result.sideband == 1
    assert result.phase_error_deg == pytest.approx(-1.5, abs=0.01)
    assert result.gain_error_db == pytest.approx(-0.3, abs=0.002)
    assert result.irr_db == pytest.approx(expected_irr_db(-0.3, -1.5), abs=0.05)


# record length and settling

def saved_after(record, start):
    keep = record["time"] > start
    return {name: values[keep] for name, values in record.items()}


def test_record_saved_from_settling_time(tmp_path):
    record = saved_after(synthetic(), SETTLE)
    assert 0 < record["time"][0] - SETTLE <= 5e-12
    result = measure_file(write_wrdata(tmp_path / "if.txt", record))
    assert result.gain_i_db == pytest.approx(GAIN_DB, abs=0.005)
    assert result.phase_error_deg == pytest.approx(PHASE_ERROR_DEG, abs=0.01)


def test_truncated_record_fails(tmp_path):
    record = saved_after(synthetic(span=1.9 * T_IF), SETTLE)
    with pytest.raises(ExtractionError, match="two IF periods"):
        measure_file(write_wrdata(tmp_path / "if.txt", record))


def test_late_tone_fails(tmp_path):
    start = SETTLE + 0.3 * T_IF
    record = synthetic(tone_start=start)
    with pytest.raises(ExtractionError, match="not settled"):
        measure_file(write_wrdata(tmp_path / "if.txt", record))


@pytest.mark.parametrize(
    "gain_step, phase_step, settled",
    [
        (0.03, 0.0, True),
        (0.08, 0.0, False),
        (-0.08, 0.0, False),
        (0.0, 0.12, True),
        (0.0, 0.3, False),
        (0.0, -0.3, False),
    ],
)
def test_settling_limits(tmp_path, gain_step, phase_step, settled):
    record = synthetic(first_gain_step_db=gain_step, first_phase_step_deg=phase_step)
    path = write_wrdata(tmp_path / "if.txt", record)
    if settled:
        assert measure_file(path).gain_i_db == pytest.approx(GAIN_DB, abs=0.005)
    else:
        with pytest.raises(ExtractionError, match="not settled"):
            measure_file(path)


def test_coarse_record_fails(tmp_path):
    with pytest.raises(ExtractionError, match="time step"):
        measure_file(write_wrdata(tmp_path / "if.txt", synthetic(max_step=20e-12)))


# worst-case pick

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_corner_low_is_worst(reverse):
    results = {"tt": 26.2, "ss_hot": 23.1, "ff_cold": 27.4}
    if reverse:
        results = dict(reversed(results.items()))
    assert worst_corner(results, "min") == ("ss_hot", 23.1)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_corner_high_is_worst(reverse):
    results = {"tt": 3.1, "ss_hot": 4.2, "ff_cold": 2.6}
    if reverse:
        results = dict(reversed(results.items()))
    assert worst_corner(results, "max") == ("ss_hot", 4.2)


def test_worst_corner_two_unequal_in_both_orders():
    assert worst_corner({"a": 1.0, "b": 2.0}, "min") == ("a", 1.0)
    assert worst_corner({"b": 2.0, "a": 1.0}, "min") == ("a", 1.0)
    assert worst_corner({"a": 1.0, "b": 2.0}, "max") == ("b", 2.0)
    assert worst_corner({"b": 2.0, "a": 1.0}, "max") == ("b", 2.0)


def test_worst_corner_tie_takes_first():
    assert worst_corner({"tt": 30.0, "ss_hot": 30.0}, "min") == ("tt", 30.0)
    assert worst_corner({"ss_hot": 30.0, "tt": 30.0}, "max") == ("ss_hot", 30.0)


@pytest.mark.parametrize(
    "results, sense",
    [({}, "min"), ({"tt": 1.0}, "worst"), ({"tt": 1.0, "ss_hot": float("nan")}, "max")],
    ids=["empty", "bad-sense", "nan"],
)
def test_worst_corner_refuses(results, sense):
    with pytest.raises(ValueError):
        worst_corner(results, sense)


# post script

def run_post(bench, folder):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "-m", "purebandfront.post", bench],
        cwd=ROOT,
        env=env,
        capture_output=True,
        text=True,
        timeout=60,
    )


def parse_figures(stdout):
    lines = stdout.strip().splitlines()
    pairs = [re.fullmatch(r"(\w+) = (-?[0-9.]+)", line) for line in lines]
    assert all(pairs), stdout
    return [(match[1], float(match[2])) for match in pairs]


def test_post_chain(nominal):
    result = run_post("chain", nominal.parent)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    names = [name for name, _ in figures]
    assert names == [
        "gain_db",
        "gain_db",
        "irr_db",
        "gain_i_db",
        "gain_q_db",
        "gain_error_db",
        "phase_error_deg",
        "lna_gain_db",
        "mixer_gain_db",
    ]
    values = [value for _, value in figures]
    irr = expected_irr_db(GAIN_ERROR_DB, PHASE_ERROR_DEG)
    gain_q = GAIN_DB + GAIN_ERROR_DB
    expected = [
        GAIN_DB,
        gain_q,
        irr,
        GAIN_DB,
        gain_q,
        GAIN_ERROR_DB,
        PHASE_ERROR_DEG,
        LNA_GAIN_DB,
        GAIN_DB - LNA_GAIN_DB,
    ]
    assert values == pytest.approx(expected, abs=0.02)


def test_post_irr(nominal):
    result = run_post("irr", nominal.parent)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert [name for name, _ in figures] == ["irr_db", "gain_error_db", "phase_error_deg"]
    irr = expected_irr_db(GAIN_ERROR_DB, PHASE_ERROR_DEG)
    assert [value for _, value in figures] == pytest.approx([irr, GAIN_ERROR_DB, PHASE_ERROR_DEG], abs=0.02)


def test_post_chain_needs_the_lna_output(tmp_path):
    write_wrdata(tmp_path / "if.txt", synthetic())
    result = run_post("chain", tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "rfo" in result.stderr


@pytest.mark.parametrize("case", ["missing-file", "no-signoff-dir", "garbled", "bad-bench"])
def test_post_fails_without_figures(tmp_path, case):
    bench, folder = "chain", tmp_path
    if case == "no-signoff-dir":
        folder = None
    elif case == "garbled":
        (tmp_path / "if.txt").write_text("\n".join(GOOD_ROWS[:2] + [" 5.0e-14 x 1 2"]) + "\n")
    elif case == "bad-bench":
        write_wrdata(tmp_path / "if.txt", synthetic())
        bench = "lna"
    result = run_post(bench, folder)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("post: ")
