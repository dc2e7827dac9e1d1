"""IF gain and image-rejection extraction from the chain and irr transients."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

F_RF = 1575.00e6
F_LO = 1559.25e6
F_IF = F_RF - F_LO
T_IF = 1 / F_IF

COLUMNS = ("time", "emf", "ifi", "ifq")
SETTLED_GAIN_DB = 0.05
SETTLED_PHASE_DEG = 0.2

# The piecewise-linear integral reads a 1575 MHz tone low by about (2 pi f h)^2 / 12 at step h,
# which is 0.007 dB at 10 ps. A coarser record is refused rather than read low.
MAX_STEP = 10e-12

# A deck that saves from the settling time (.tran tstart) writes its first point up to one step
# late, so the record may fall short of two periods by that much. We hold the first value over
# the gap, which moves the figures by well under 0.001 dB.
SHORTFALL = MAX_STEP

# An ideal pair has no image at all, so the ratio is clipped to keep the figure a number.
IRR_CLIP_DB = 300.0


class ExtractionError(ValueError):
    pass


@dataclass(frozen=True)
class PeriodFit:
    """Complex amplitudes over one IF period, phases taken from the period's start."""

    start: float
    emf: complex
    ifi: complex
    ifq: complex

    @property
    def gain_i_db(self):
        return gain_db(self.ifi, self.emf)

    @property
    def gain_q_db(self):
        return gain_db(self.ifq, self.emf)


@dataclass(frozen=True)
class IqError:
    gain_error_db: float
    phase_error_deg: float
    sideband: int
    irr_db: float


@dataclass(frozen=True)
class Measurement:
    """Figures of the last of the two measured IF periods, with both periods' fits."""

    gain_i_db: float
    gain_q_db: float
    gain_error_db: float
    phase_error_deg: float
    sideband: int
    irr_db: float
    periods: tuple


def read_wrdata(path, columns=COLUMNS):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path} was not written")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise ExtractionError(f"{path} is empty")

    header = lines[0][1]
    for name in header:
        if header.count(name) > 1:
            raise ExtractionError(
                f"{path}: column {name} appears more than once (was wr_singlescale set?)"
            )
    missing = [name for name in columns if name not in header]
    if missing:
        raise ExtractionError(f"{path}: no column {', '.join(missing)} in header {' '.join(header)}")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise ExtractionError(
                f"{path} line {number}: {len(fields)} fields, the header has {len(header)}"
            )
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ExtractionError(f"{path} line {number}: not a number in {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in row):
            raise ExtractionError(f"{path} line {number}: non-finite value in {' '.join(fields)}")
        rows.append(row)
    if len(rows) < 2:
        raise ExtractionError(f"{path} holds {len(rows)} rows of data")

    data = np.array(rows)
    record = {name: data[:, header.index(name)] for name in columns}
    if "time" in record:
        backwards = np.flatnonzero(np.diff(record["time"]) < 0)
        if backwards.size:
            number = lines[backwards[0] + 2][0]
            raise ExtractionError(f"{path} line {number}: time runs backwards")
    return record


def _segment_weights(theta):
    """Integrals of (1 - u) exp(-j theta u) and u exp(-j theta u) over u in [0, 1]."""
    theta = np.asarray(theta, dtype=float)
    first = np.empty(theta.shape, dtype=complex)
    second = np.empty(theta.shape, dtype=complex)

    # short segments by series
    small = np.abs(theta) < 0.1
    x = -1j * theta[small]
    term = np.ones(x.shape, dtype=complex)
    first_sum = np.zeros(x.shape, dtype=complex)
    second_sum = np.zeros(x.shape, dtype=complex)
    for n in range(10):
        first_sum += term / ((n + 1) * (n + 2))
        second_sum += term / (n + 2)
        term = term * x / (n + 1)
    first[small] = first_sum
    second[small] = second_sum

    # long segments in closed form
    t = theta[~small]
    rotation = np.exp(-1j * t)
    second[~small] = rotation * (1j / t + 1 / t**2) - 1 / t**2
    first[~small] = 1j * (rotation - 1) / t - second[~small]
    return first, second


def phasor(time, values, frequency, start, stop):
    """Complex amplitude of `values` at `frequency` over [start, stop].

    The transient is taken as piecewise linear between its time points and multiplied by
    exp(-j 2 pi f (t - start)) exactly, so a tone A cos(2 pi f t + phi) gives A exp(j phi') with
    phi' its phase at `start`. DC gives zero, and so does any other tone with a whole number of
    cycles in the window, apart from the interpolation error of the straight segments.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    t = np.concatenate(([start], time[inside], [stop]))
    x = np.concatenate(([edges[0]], values[inside], [edges[1]]))

    omega = 2 * math.pi * frequency
    step = np.diff(t)
    first, second = _segment_weights(omega * step)
    rotation = np.exp(-1j * omega * (t[:-1] - start))
    integral = np.sum(rotation * step * (x[:-1] * first + x[1:] * second))
    return complex(2 * integral / (stop - start))


def gain_db(output, emf):
    """Gain from half the source's open-circuit voltage to an output, in dB."""
    return 20 * math.log10(abs(output) / (abs(emf) / 2))


def iq_errors(i, q):
    """I/Q gain and phase error, sideband and image rejection of an I and Q phasor pair.

    The wanted sideband has Q leading I by 90 degrees (Q = +j I). The sideband is the sign of
    angle(Q/I), and the phase error is that angle less 90 degrees times the sideband, so swapping
    I and Q flips its sign. Image rejection is positive on the wanted sideband and negative when
    the outputs are swapped.
    """
    ratio = q / i
    angle = math.degrees(np.angle(ratio))
    sideband = 1 if angle >= 0 else -1
    wanted = abs(i - 1j * q) ** 2
    image = abs(i + 1j * q) ** 2
    clip = 10 ** (-IRR_CLIP_DB / 10)
    irr = 10 * math.log10(max(wanted, clip * image) / max(image, clip * wanted))
    return IqError(
        gain_error_db=20 * math.log10(abs(ratio)),
        phase_error_deg=angle - sideband * 90,
        sideband=sideband,
        irr_db=irr,
    )


def fit_period(record, start):
    """Fit emf at F_RF and ifi and ifq at F_IF over the IF period from `start`."""
    time = record["time"]
    stop = start + T_IF
    fit = PeriodFit(
        start=start,
        emf=phasor(time, record["emf"], F_RF, start, stop),
        ifi=phasor(time, record["ifi"], F_IF, start, stop),
        ifq=phasor(time, record["ifq"], F_IF, start, stop),
    )
    for name in ("emf", "ifi", "ifq"):
        amplitude = abs(getattr(fit, name))
        if not math.isfinite(amplitude) or amplitude == 0:
            raise ExtractionError(f"no tone on {name} in the IF period from {start * 1e9:.3f} ns")
    return fit


def _phase_step(before, after):
    return abs(math.degrees(np.angle(after / before)))


def check_settled(first, last):
    """Raise when the two periods' gains or phases disagree, as they do in an unsettled run."""
    for name, gain_first, gain_last in (
        ("ifi", first.gain_i_db, last.gain_i_db),
        ("ifq", first.gain_q_db, last.gain_q_db),
    ):
        if abs(gain_last - gain_first) > SETTLED_GAIN_DB:
            raise ExtractionError(
                f"not settled: {name} gain moves {gain_last - gain_first:+.3f} dB between the two "
                f"IF periods (limit {SETTLED_GAIN_DB} dB)"
            )
    for name in ("ifi", "ifq"):
        step = _phase_step(getattr(first, name), getattr(last, name))
        if step > SETTLED_PHASE_DEG:
            raise ExtractionError(
                f"not settled: {name} phase moves {step:.3f} degree between the two IF periods "
                f"(limit {SETTLED_PHASE_DEG} degree)"
            )


def measure(record):
    """Gain and I/Q figures from the last two IF periods of a record.

    Each period is fitted on its own and the run is refused unless both agree. The figures are
    those of the last period.
    """
    time = record["time"]
    end = time[-1]
    span = end - time[0]
    if span < 2 * T_IF - SHORTFALL:
        raise ExtractionError(
            f"record covers {span * 1e9:.3f} ns, two IF periods need {2 * T_IF * 1e9:.3f} ns"
        )

    window = time >= end - 2 * T_IF
    coarsest = np.max(np.diff(time[window]), initial=0.0)
    if coarsest > MAX_STEP:
        raise ExtractionError(
            f"time step of {coarsest * 1e12:.2f} ps in the measured window "
            f"(at most {MAX_STEP * 1e12:.0f} ps)"
        )

    first = fit_period(record, end - 2 * T_IF)
    last = fit_period(record, end - T_IF)
    check_settled(first, last)

    errors = iq_errors(last.ifi, last.ifq)
    return Measurement(
        gain_i_db=last.gain_i_db,
        gain_q_db=last.gain_q_db,
        gain_error_db=errors.gain_error_db,
        phase_error_deg=errors.phase_error_deg,
        sideband=errors.sideband,
        irr_db=errors.irr_db,
        periods=(first, last),
    )


def measure_file(path):
    return measure(read_wrdata(path))


def worst_corner(results, sense):
    """The worst (corner, value) of a mapping from corner to figure.

    sense is "min" where the lowest value is worst (gain, image rejection) and "max" where the
    highest is (noise figure, current). On a tie the corner that comes first in the mapping wins.
    """
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be 'min' or 'max', not {sense!r}")
    if not results:
        raise ValueError("no corner results to pick from")
    worst = None
    for corner, value in results.items():
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"corner {corner} has no finite result ({value})")
        if worst is None or (value < worst[1] if sense == "min" else value > worst[1]):
            worst = (corner, value)
    return worst


@dataclass(frozen=True)
class StageSplit:
    lna_gain_db: float
    mixer_gain_db: float


def stage_split(record):
    """LNA and mixer shares of the I gain over the last IF period.

    The record needs an `rfo` column, the LNA's differential output. The LNA share runs from half
    the source EMF to that output at F_RF, the mixer share from it to the I output at F_IF, so
    the two add up to the I gain.
    """
    if "rfo" not in record:
        raise ExtractionError("no rfo column for the stage split")
    time = record["time"]
    start = time[-1] - T_IF
    emf = phasor(time, record["emf"], F_RF, start, time[-1])
    rfo = phasor(time, record["rfo"], F_RF, start, time[-1])
    ifi = phasor(time, record["ifi"], F_IF, start, time[-1])
    if abs(rfo) == 0 or abs(emf) == 0:
        raise ExtractionError("no tone on rfo or emf for the stage split")
    return StageSplit(
        lna_gain_db=gain_db(rfo, emf),
        mixer_gain_db=20 * math.log10(abs(ifi) / abs(rfo)),
    )
