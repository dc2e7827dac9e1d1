"""Front-end model: LNA, mixers, I/Q error, noise and compression, from block runs."""

import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq, least_squares

BOLTZMANN = 1.380649e-23
T0 = 290.0
R_SOURCE = 100.0
F_RF = 1575.00e6
F_IF = 15.75e6

# IF load across each output pair (benches/stimulus.spice)
R_IF_EXTERNAL = 10e3
C_IF_EXTERNAL = 2e-12

FIT_ITERATIONS = 200


class ModelError(ValueError):
    pass


def finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} is not a finite number ({value})")
    return value


def positive(name, value):
    value = finite(name, value)
    if value <= 0:
        raise ModelError(f"{name} must be positive, not {value:g}")
    return value


def db20(ratio):
    return 20 * math.log10(ratio)


def check_parameters(parameters):
    for field in fields(parameters):
        finite(field.name, getattr(parameters, field.name))


# LNA

@dataclass(frozen=True)
class LnaParameters:
    gm_lna_ms: float
    c_in_ff: float
    r_in_ohm: float
    match_efficiency: float
    s11_db: float
    cascode_share: float
    l_load_nh: float
    q_load_coil: float
    r_par_ohm: float
    r_ser_ohm: float
    c_load_pf: float


def input_voltage_gain(p, frequency=F_RF):
    """|vgs| per side over half the source EMF.

    The power that reaches one side's pin is the available power less the reflection and the
    Q 30 coil's parallel loss, and it is burnt in the input's real part R_in. The gate voltage is
    the pin current across C_in.
    """
    available_share = p.match_efficiency * (1 - 10 ** (p.s11_db / 10))
    pin_current = math.sqrt(available_share / (2 * R_SOURCE * p.r_in_ohm))
    return pin_current / (2 * math.pi * frequency * p.c_in_ff * 1e-15)


def lna_gm(p, frequency=F_RF):
    """Output current per side over half the source EMF, in siemens."""
    return p.cascode_share * p.gm_lna_ms * 1e-3 * input_voltage_gain(p, frequency)


def damped_load(frequency, l_load_nh, q_load_coil, r_par_ohm, r_ser_ohm, c_load_pf):
    """Differential impedance of the damped resonator with its load capacitance.

    Each side is Rpar to VDD in parallel with the coil, its series loss and Rser, and with the
    capacitance on the output (tuning MIM, cascode drain, mixer inputs).
    """
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    inductance = l_load_nh * 1e-9
    coil_loss = 2 * math.pi * 1575.42e6 * inductance / q_load_coil
    admittance = (
        1 / r_par_ohm
        + 1 / (1j * omega * inductance + coil_loss + r_ser_ohm)
        + 1j * omega * c_load_pf * 1e-12
    )
    return 2 / admittance


def lna_load(p, frequency=F_RF):
    return damped_load(frequency, p.l_load_nh, p.q_load_coil, p.r_par_ohm, p.r_ser_ohm, p.c_load_pf)


def lna_gain(p, frequency=F_RF):
    """Differential output over half the source EMF: Gm times the load."""
    return lna_gm(p, frequency) * abs(lna_load(p, frequency))


def fit_damped_load(frequency, impedance, l_load_nh, q_load_coil):
    """Rpar, Rser and C per side from the differential output impedance over frequency."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.size < 4 or frequency.size != impedance.size:
        raise ModelError("the load fit needs at least four impedance points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise ModelError("the load impedance holds a non-finite value")

    def residual(x):
        model = damped_load(frequency, l_load_nh, q_load_coil, *np.exp(x))
        error = (model - impedance) / np.abs(impedance)
        return np.concatenate([error.real, error.imag])

    # Rpar, Rser and C are fitted in log form, so they stay positive.
    start = np.log([100.0, 20.0, 1.0])
    result = least_squares(residual, start, max_nfev=FIT_ITERATIONS, xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise ModelError(f"the damped load fit did not converge: {result.message}")
    r_par, r_ser, c_load = np.exp(result.x)
    rms = float(np.sqrt(np.mean(result.fun**2)))
    return r_par, r_ser, c_load, rms


# Mixer

@dataclass(frozen=True)
class MixerParameters:
    gm_mix_ms: float
    coupling: float
    eta: float
    commutation: float
    rl_ohm: float
    c_if_pf: float


def if_load(p, frequency=F_IF):
    """Impedance of one IF output against ground in the differential mode.

    The cell's own load resistor and capacitors sit on each output, and the 10 kohm || 2 pF
    across the pair counts twice its capacitance and half its resistance on each side.
    """
    conductance = 1 / p.rl_ohm + 2 / R_IF_EXTERNAL
    capacitance = p.c_if_pf * 1e-12 + 2 * C_IF_EXTERNAL
    return 1 / (conductance + 2j * math.pi * frequency * capacitance)


def if_load_resistance(p):
    return 1 / (1 / p.rl_ohm + 2 / R_IF_EXTERNAL)


def if_pole(p):
    capacitance = p.c_if_pf * 1e-12 + 2 * C_IF_EXTERNAL
    return 1 / (2 * math.pi * if_load_resistance(p) * capacitance)


def mixer_gain(p, frequency=F_IF):
    """IF differential output over the RF differential input: (2/pi) gm eta RL, with its pole."""
    return (2 / math.pi) * p.commutation * p.coupling * p.gm_mix_ms * 1e-3 * p.eta * abs(
        if_load(p, frequency)
    )


# I/Q error

@dataclass(frozen=True)
class IqError:
    gain_error_db: float
    phase_error_deg: float
    irr_db: float


def image_rejection_db(gain_error_db, phase_error_deg):
    """Image rejection of a quadrature pair with the given gain ratio and phase error."""
    ratio = 10 ** (finite("gain_error_db", gain_error_db) / 20)
    phase = math.radians(finite("phase_error_deg", phase_error_deg))
    wanted = 1 + ratio**2 + 2 * ratio * math.cos(phase)
    image = 1 + ratio**2 - 2 * ratio * math.cos(phase)
    return 10 * math.log10(wanted / max(image, 1e-30))


def iq_error(gain_i, gain_q, phase_error_deg):
    gain_error_db = db20(gain_q / gain_i)
    return IqError(gain_error_db, phase_error_deg, image_rejection_db(gain_error_db, phase_error_deg))


# Noise

# A hard-switched quad turns a white noise current ahead of it into the same density at the IF,
# while the signal of each sideband comes through with (2/pi)^2 of its power. With the signal in
# both sidebands (DSB) the noise ahead of the quad counts pi^2/8 times its through value.
DSB_FOLDING = math.pi**2 / 8


def dsb_noise_factor(lna_nf_db, lna_voltage_gain, mixer_through_noise, if_noise, mixer_conversion):
    """Whole-chain DSB noise factor by Friis, referred to the LNA output.

    lna_voltage_gain is the LNA output over the differential source EMF. mixer_through_noise is
    the mixer's own noise referred to its input with the quad held in one state (V^2/Hz),
    if_noise the IF loads' noise density at the output (V^2/Hz), mixer_conversion the mixer's
    conversion gain of one sideband.
    """
    source = 4 * BOLTZMANN * T0 * R_SOURCE * positive("lna_voltage_gain", lna_voltage_gain) ** 2
    mixer = positive("mixer_through_noise", mixer_through_noise) * DSB_FOLDING
    load = positive("if_noise", if_noise) / (2 * positive("mixer_conversion", mixer_conversion) ** 2)
    return 10 ** (finite("lna_nf_db", lna_nf_db) / 10) + (mixer + load) / source


# Compression

@dataclass(frozen=True)
class OddStage:
    """Fundamental's amplitude through a memoryless odd-order stage: y = x (g1 + g3 x^2 + g5 x^4 + g7 x^6)."""

    g1: float
    g3: float
    g5: float
    g7: float = 0.0

    @property
    def gain(self):
        return self.g1

    def __call__(self, amplitude):
        x = np.asarray(amplitude, dtype=float)
        return x * (self.g1 + self.g3 * x**2 + self.g5 * x**4 + self.g7 * x**6)


# A fit is refused when it misses one of its own levels by more than this, which keeps its
# share of the compression figure well inside the 0.5 dB that the model is held to.
FIT_TOLERANCE_DB = 0.1
FIT_LEVELS = 5


def fit_stage(amplitude_in, amplitude_out, order=5, tolerance_db=FIT_TOLERANCE_DB):
    """Fit an odd-order stage to its output amplitude against its input amplitude.

    The gain y/x is a polynomial in x^2 up to x^(order - 1), fitted over every level by least
    squares, weighted so that every level counts in relative terms. At least FIT_LEVELS levels
    are needed, two more than the coefficients, so the fit can miss. It is refused when it
    misses a level by more than tolerance_db. Returns the stage and its worst miss in dB.
    """
    if order not in (1, 3, 5, 7):
        raise ModelError(f"a stage has order 1, 3, 5 or 7, not {order}")
    terms = (order + 1) // 2
    x = np.asarray(amplitude_in, dtype=float)
    y = np.asarray(amplitude_out, dtype=float)
    if x.size != y.size or x.size < max(FIT_LEVELS, terms + 2):
        raise ModelError(f"a compression fit needs at least {max(FIT_LEVELS, terms + 2)} levels")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))) or np.any(x <= 0) or np.any(y <= 0):
        raise ModelError("a compression level is not a positive finite amplitude")
    if np.unique(x).size != x.size:
        raise ModelError("two compression levels have the same input amplitude")

    gain = y / x
    square = x**2
    basis = np.column_stack([square**power for power in range(terms)])
    weight = 1 / gain
    coefficients, _, rank, _ = np.linalg.lstsq(basis * weight[:, None], gain * weight, rcond=None)
    if rank < terms:
        raise ModelError("the compression levels do not fix an odd-order stage")
    stage = OddStage(*[float(value) for value in coefficients], *[0.0] * (4 - terms))
    if stage.g1 <= 0:
        raise ModelError(f"the fitted small-signal gain is {stage.g1:g}")

    fitted = stage(x)
    if np.any(fitted <= 0):
        raise ModelError("the fitted stage gives no output at a measured level")
    worst_db = float(np.max(np.abs(20 * np.log10(fitted / y))))
    if worst_db > tolerance_db:
        raise ModelError(
            f"the order {order} compression fit misses a level by {worst_db:.3f} dB "
            f"(at most {tolerance_db})"
        )
    return stage, worst_db


COMPRESSION_GRID = 400


def input_compression(stages, top):
    """Lowest input amplitude where the cascade falls 1 dB below its small-signal line.

    top is the largest measured input, and the search stays under it, since a point beyond
    would rest on the fits' extrapolation alone. A grid finds the first crossing, because a
    stage that expands before it compresses can cross more than once.
    """
    linear = math.prod(stage.gain for stage in stages)

    def shortfall_db(amplitude):
        output = amplitude
        for stage in stages:
            output = stage(output)
        ratio = float(output) / (linear * amplitude)
        return 20 * math.log10(ratio) + 1 if ratio > 0 else -math.inf

    grid = np.geomspace(top * 1e-4, top, COMPRESSION_GRID)
    values = [shortfall_db(amplitude) for amplitude in grid]
    if values[0] <= 0:
        raise ModelError("the cascade is compressed at the smallest amplitude")
    below = [index for index, value in enumerate(values) if value <= 0]
    if not below:
        raise ModelError("the cascade does not compress by 1 dB within the measured levels")
    low, high = grid[below[0] - 1], grid[below[0]]
    if values[below[0]] == 0:
        return float(high)
    if not math.isfinite(values[below[0]]):
        raise ModelError("the fitted cascade gives no output near its 1 dB point")
    return brentq(shortfall_db, low, high, xtol=top * 1e-9, maxiter=200)


def gain_drop_db(stages, amplitude):
    """How far the cascade's gain at this input amplitude falls below its small-signal gain."""
    output = amplitude
    for stage in stages:
        output = stage(output)
    ratio = float(output) / (math.prod(stage.gain for stage in stages) * amplitude)
    if ratio <= 0:
        raise ModelError(f"the cascade gives no output at {amplitude:g} V")
    return -20 * math.log10(ratio)


# IF common mode

@dataclass(frozen=True)
class MeasuredLevel:
    """A DC level against a tone's amplitude, a monotone cubic through its measured values.

    Under the smallest amplitude the level is its small-signal value; above the largest it is
    not known, and asking for it is refused.
    """

    amplitude: tuple
    level: tuple

    def __call__(self, amplitude):
        x = np.asarray(amplitude, dtype=float)
        if np.any(x > self.amplitude[-1] * (1 + 1e-9)):
            raise ModelError(f"the level is asked for above its largest amplitude, {self.amplitude[-1]:g} V")
        curve = PchipInterpolator(self.amplitude, self.level)
        return np.where(x < self.amplitude[0], self.level[0], curve(np.clip(x, self.amplitude[0], None)))


def level_curve(amplitude, level):
    """The DC level through its values at FIT_LEVELS or more rising tone amplitudes.

    A polynomial in the amplitude cannot follow the IF level where the switches run out of
    headroom and it flattens (ss_hot), so the level is interpolated, not fitted.
    """
    x = np.asarray(amplitude, dtype=float)
    y = np.asarray(level, dtype=float)
    if x.size != y.size or x.size < FIT_LEVELS:
        raise ModelError(f"a level curve needs at least {FIT_LEVELS} levels")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))) or np.any(x < 0):
        raise ModelError("a level is not finite or its amplitude is negative")
    if np.any(np.diff(x) <= 0):
        raise ModelError("the amplitudes of a level curve must rise")
    return MeasuredLevel(tuple(float(v) for v in x), tuple(float(v) for v in y))


def level_crossing(stage, level, bound, top):
    """Lowest input amplitude under top where level(stage(x)) reaches bound, or None."""
    def distance(amplitude):
        return float(level(stage(amplitude))) - bound

    grid = np.geomspace(top * 1e-3, top, COMPRESSION_GRID)
    values = np.array([distance(amplitude) for amplitude in grid])
    side = np.sign(values[0])
    if side == 0:
        return float(grid[0])
    crossed = np.flatnonzero(np.sign(values) != side)
    if not crossed.size:
        return None
    return brentq(distance, grid[crossed[0] - 1], grid[crossed[0]], xtol=top * 1e-9, maxiter=200)


def available_power_dbm(half_emf_amplitude):
    """Available power of the 100 ohm source whose half EMF has this peak amplitude."""
    emf = 2 * half_emf_amplitude
    return 10 * math.log10(emf**2 / (8 * R_SOURCE) / 1e-3)


# Worst of the outputs

def lowest(results):
    """The output with the lowest figure, and that figure."""
    if not results:
        raise ModelError("no results to pick from")
    worst = None
    for output, value in results.items():
        value = finite(output, value)
        if worst is None or value < worst[1]:
            worst = (output, value)
    return worst


def worst_gain_error(model_db, chain_db):
    """Largest |model - chain| over the outputs, and the output that gives it."""
    if set(model_db) != set(chain_db) or not model_db:
        raise ModelError("the model and the chain must give the same outputs")
    worst = None
    for output in model_db:
        error = abs(finite(f"model {output}", model_db[output]) - finite(f"chain {output}", chain_db[output]))
        if worst is None or error > worst[1]:
            worst = (output, error)
    return worst
