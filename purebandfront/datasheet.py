"""doc/datasheet.rst and its plots, from a whole signoff run and the datasheet sweeps.

    python3 -m purebandfront.datasheet [RUN_FOLDER [SWEEPS [DOC]]]
"""

import csv
import hashlib
import importlib
import json
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from collections import defaultdict
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from .report import read_config

CONFIG = Path("signoff/purebandfront.toml")
PENDING = Path("signoff/pending")
CROSSINGS = Path("build/crossings")
CROSSING_CORNERS = Path("benches/crossings_corners.toml")
UNPAIRED = "1.98 V and 125 C"  # the range's pairing that none of the five corners holds
FIELDS = ("row", "where", "value", "unit", "netlist")
CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot")
TYPICAL = "tt"
LINE = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)\s*$")
WHERE = re.compile(r"^(?P<corner>\w+)(?: sample (?P<sample>\d+)|, (?P<statistic>.+))?$")

# every figure that the model bench must print at each corner
MODEL_FIGURES = ("gain_error_db", "ip1db_dbm", "dsb_nf_db", "model_gain_i_db", "model_gain_q_db",
                 "chain_gain_i_db", "chain_gain_q_db", "compression_error_db")

# sweeps of ``make datasheet-runs``, under SWEEPS
GRID_TEMPS = (-40, 25, 85, 125)
GRID_SUPPLIES = (1.62, 1.8, 1.98)
CURVE_CORNERS = ("tt", "ss_hot", "ff_cold")
IF_CORNERS = ("tt", "ss_hot", "ff_cold")

PLOT_SIZE = (6.0, 4.0)
PLOT_DPI = 100
PLOT_BYTES = 60_000

# Rows of the configuration in datasheet words: parameter and conditions. Rows that repeat
# another at fewer corners, or only select a figure, are left out of the table.
PARAMETERS = {
    "conv_gain": ("Conversion gain", "half the source EMF to each IF output, RF 1575.00 MHz"),
    "conv_gain_draws": ("Conversion gain over mismatch", "each output"),
    "conv_gain_sigma_i": ("Conversion gain sigma, I output", ""),
    "conv_gain_sigma_q": ("Conversion gain sigma, Q output", ""),
    "mixer_gain": ("Mixer conversion gain", "LNA output to the I output"),
    "model_agreement": ("Model gain error", "largest over the I and Q outputs"),
    "compression_agreement": ("Model compression error",
                              "gain drop at the model's 1 dB point, largest over the outputs"),
    "lna_nf": ("LNA noise figure", "1575.42 MHz, source at 290 K"),
    "chain_nf": ("Noise figure, DSB, whole chain", "white noise, an estimate from .noise"),
    "s11": ("Input reflection S11", "1570 to 1581 MHz, 100 ohm differential, pin model"),
    "input_p1db": ("Input 1 dB compression point", "at the pin"),
    "function": ("Image rejection, nominal chain", "I and Q outputs, no mismatch"),
    "image_rejection": ("Image rejection over mismatch", "untrimmed"),
    "image_rejection_cold": ("Image rejection over mismatch, cold", "untrimmed"),
    "supply_current": ("Supply current", "EN high, LO2 running"),
    "supply_current_draws": ("Supply current over mismatch", "EN high, LO2 running"),
    "powerdown_current": ("Power-down current", "EN low, LO2 running, at the five corners"),
    "bias_startup": ("Start-up time", "supply ramp or EN rising, every bias current within 2 %"),
    "if_common_mode": ("IF output common mode", "10 kohm and 2 pF across each pair"),
    "vlow_stability": ("VLOW loop phase margin", "loop gain at the idle operating point"),
    "vlow_step_margin": ("VLOW loop phase margin, LO running", "from a small current step"),
    "vr_loop_stability": ("V/R loop phase margin", "loop gain broken at the amplifier's gate"),
}
LEFT_OUT = {"conv_gain_tt", "function_tt", "gain_highest"}


class DatasheetError(ValueError):
    pass


@dataclass
class Row:
    name: str
    unit: str
    values: dict = field(default_factory=lambda: defaultdict(list))
    samples: dict = field(default_factory=lambda: defaultdict(set))
    statistic: str = ""


# whole run

def read_values(path):
    """{row: Row} from a values.csv, every line checked."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} was not written")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if tuple(header or ()) != FIELDS:
            raise DatasheetError(f"{path}: header {header} is not {list(FIELDS)}")
        for number, record in enumerate(reader, 2):
            if len(record) != len(FIELDS):
                raise DatasheetError(f"{path}:{number}: garbled line {','.join(record)!r}")
            name, where, text, unit, _ = record
            match = WHERE.match(where.strip())
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not match or not math.isfinite(value) or not name:
                raise DatasheetError(f"{path}:{number}: garbled line {','.join(record)!r}")
            row = rows.setdefault(name, Row(name, unit))
            row.values[match["corner"]].append(value)
            if match["sample"]:
                row.samples[match["corner"]].add(int(match["sample"]))
            row.statistic = match["statistic"] or row.statistic
    if not rows:
        raise DatasheetError(f"{path} holds no values")
    return rows


def read_log(path):
    """{name: value} of the "name = number" lines in a log; other lines are ngspice's own."""
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if match:
            try:
                figures[match["name"]] = float(match["value"])
            except ValueError:
                continue
    return figures


def run_log(folder):
    """The log of one run: run.log of a deck, command.log of a command bench."""
    for name in ("run.log", "command.log"):
        if (folder / name).is_file():
            return folder / name
    return None


def bench_runs(run, bench):
    """{folder name: figures} of every run of a bench, its post script's figures included."""
    base = Path(run) / "spec" / bench
    found = {}
    for folder in sorted(path for path in base.glob("*") if path.is_dir()):
        log = run_log(folder)
        if log is None:
            raise DatasheetError(f"{folder} holds no run.log or command.log")
        figures = read_log(log)
        if (folder / "post.log").is_file():
            figures.update(read_log(folder / "post.log"))
        found[folder.name] = figures
    if not found:
        raise DatasheetError(f"no runs of {bench} under {base}")
    return found


def model_figures(run, corners=CORNERS):
    """{corner: figures} of the model bench, each of MODEL_FIGURES present at every corner."""
    runs = bench_runs(run, "model")
    missing = [corner for corner in corners if corner not in runs]
    if missing:
        raise DatasheetError(f"model bench has no run at {', '.join(missing)} in {run}")
    for corner in corners:
        absent = [name for name in MODEL_FIGURES if name not in runs[corner]]
        if absent:
            raise DatasheetError(f"model bench at {corner} printed no {', '.join(absent)} "
                                 f"({run_log(Path(run) / 'spec/model' / corner)})")
    return {corner: runs[corner] for corner in corners}


def extracted_cells(run, bench):
    """The cells that a bench's runs simulated from an extraction, read from their cells.spice."""
    listed = list((Path(run) / "spec" / bench).glob("*/cells.spice"))
    if not listed:
        raise DatasheetError(f"no cells.spice under {Path(run) / 'spec' / bench}")
    extracted = set()
    for cells in listed:
        for line in cells.read_text(errors="replace").splitlines():
            match = re.match(r"^\* (\w+), extracted", line)
            if match:
                extracted.add(match[1])
    return extracted


def netlist_source(run, bench):
    extracted = extracted_cells(run, bench)
    return f"schematic, {joined(sorted(extracted))} extracted" if extracted else "schematic"


def bench_source(run, bench):
    return "model" if bench == "model" else netlist_source(run, bench)


def git(*args):
    result = subprocess.run(["git", *args], capture_output=True)
    return result.stdout if result.returncode == 0 else None


def run_name(run):
    """Commit and time of a run, with the inputs that differ from that commit, and its verdict.

    A run of ``signoff sim`` writes no report.json and has no verdict, so its time is the values
    file's and its verdict None.
    """
    report = Path(run) / "report.json"
    values = Path(run) / "spec" / "values.csv"
    if report.is_file():
        try:
            record = json.loads(report.read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{report}: {error}")
        if "verdict" not in record:
            raise DatasheetError(f"{report} holds no verdict")
        stamp_file = report
    elif values.is_file():
        record, stamp_file = {}, values
    else:
        raise DatasheetError(f"{run} holds neither report.json nor spec/values.csv")
    stamp = datetime.fromtimestamp(stamp_file.stat().st_mtime, timezone.utc)
    commit = (git("rev-parse", "--short", "HEAD") or b"").decode().strip()
    if not commit:
        raise DatasheetError("no git commit to name the run by")
    changed = []
    for path, digest in sorted(record.get("inputs", {}).items()):
        committed = git("show", f"HEAD:{path}")
        if committed is not None and hashlib.sha256(committed).hexdigest() != digest:
            changed.append(path)
    text = f"commit {commit}, {stamp:%Y-%m-%d %H:%M} UTC"
    if changed:
        text += f", with {', '.join(changed)} changed from that commit"
    return text, record.get("verdict")


def read_pending(path=PENDING):
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            rows.append((key, reason.strip()))
    return rows


# table

def spread(values):
    """Min, typical and max of one row: over corners, and over draws where it has them."""
    everything = [value for found in values.values() for value in found]
    typical = values.get(TYPICAL, [])
    middle = float(np.median(typical)) if typical else None
    return min(everything), middle, max(everything)


def number(value):
    if value is None:
        return ""
    size = abs(value)
    if size < 0.1:
        return f"{value:.3g}"
    return f"{value:.2f}" if size < 10 else f"{value:.1f}" if size < 1000 else f"{value:.0f}"


def joined(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def where_text(row, found):
    """The corners, draws or statistic of a row, in words."""
    corners = [corner for corner in CORNERS if corner in found.values]
    if found.statistic:
        return f"{found.statistic.replace('samples', 'draws')} at {joined(corners)}"
    if row.get("samples"):
        counts = {corner: len(found.samples[corner]) or len(found.values[corner]) for corner in corners}
        if len(set(counts.values())) == 1:
            each = " each" if len(corners) > 1 else ""
            return f"{counts[corners[0]]} draws{each} at {joined(corners)}"
        return ", ".join(f"{counts[corner]} draws at {corner}" for corner in corners)
    if row.get("corners"):
        return f"at {joined(corners)}"
    return ""


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts)
    return f"{text} (stretch)" if row.get("stretch") else text


def electrical(rows, values, run, covered=CORNERS):
    """Lines of the electrical table, and the gain spread over the corners."""
    lines = []
    order = list(PARAMETERS)
    for row in sorted(rows, key=lambda row: order.index(row["name"]) if row["name"] in order
                      else len(order)):
        name = row["name"]
        if name in LEFT_OUT:
            continue
        if name not in values:
            raise DatasheetError(f"row {name} has no value in the run's values.csv")
        parameter, conditions = PARAMETERS.get(name, (row.get("about", name), ""))
        found = values[name]
        wanted = [corner for corner in row.get("corners", CORNERS) if corner in covered]
        absent = [corner for corner in wanted if corner not in found.values]
        if absent:
            raise DatasheetError(f"row {name} has no value at {', '.join(absent)}")
        low, middle, high = spread(found.values)
        if found.statistic:
            low = high = None
            middle = found.values[(wanted or list(found.values))[0]][0]
        conditions = ", ".join(part for part in (conditions, where_text(row, found)) if part)
        bench = row["figure"].split(".")[0]
        lines.append([parameter, conditions, number(low), number(middle), number(high),
                      row.get("unit", found.unit), limit_text(row), bench_source(run, bench)])
    gains = values["conv_gain"].values
    gain_spread = max(max(found) for found in gains.values()) - min(min(found) for found in gains.values())
    return lines, gain_spread


def rst_table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    out.append("")
    for line in [header, *lines]:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" if cell != "" else "     -" for cell in line[1:]]
    return "\n".join(out)


# curves

def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} was not written")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header[:len(names)] != list(names):
        raise DatasheetError(f"{path}: columns {header} are not {list(names)}")
    try:
        data = np.array([[float(cell) for cell in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}")
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 2:
        raise DatasheetError(f"{path}: garbled record")
    if not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path}: a value is not finite")
    return {name: data[:, header.index(name)] for name in names}


def sweep_runs(folder, bench):
    """{folder name: (run folder, figures)} of a sweep's runs."""
    figures = bench_runs(folder, bench)
    return {name: (Path(folder) / "spec" / bench / name, found) for name, found in figures.items()}


def grid_point(name):
    """(temp, vdd) from a sweep folder's name, such as tt_temp_-40.0_vdd_1.62."""
    temp = re.search(r"temp_(-?[\d.]+)", name)
    vdd = re.search(r"vdd_([\d.]+)", name)
    if not temp or not vdd:
        raise DatasheetError(f"sweep folder {name} names no temp and vdd")
    return float(temp[1]), float(vdd[1])


def gain_grid(folder):
    """{vdd: [(temp, model_i, model_q, chain_i, chain_q)]} from the model sweep at tt."""
    grid = defaultdict(list)
    for name, (path, figures) in sweep_runs(folder, "model").items():
        temp, vdd = grid_point(name)
        wanted = ("model_gain_i_db", "model_gain_q_db", "chain_gain_i_db", "chain_gain_q_db")
        absent = [figure for figure in wanted if figure not in figures]
        if absent:
            raise DatasheetError(f"{run_log(path)} printed no {', '.join(absent)}")
        grid[vdd].append((temp, *[figures[figure] for figure in wanted]))
    for vdd in GRID_SUPPLIES:
        temps = sorted(point[0] for point in grid.get(vdd, []))
        if temps != sorted(GRID_TEMPS):
            raise DatasheetError(f"model sweep at {vdd} V holds temperatures {temps}, "
                                 f"not {list(GRID_TEMPS)}")
    return {vdd: sorted(grid[vdd]) for vdd in GRID_SUPPLIES}


def corner_curves(folder, bench, corners, files):
    """{corner: {column: array}} from each corner's wrdata files, and the printed figures."""
    runs = sweep_runs(folder, bench)
    curves, figures = {}, {}
    for corner in corners:
        if corner not in runs:
            raise DatasheetError(f"{bench} has no run at {corner} under {folder}")
        path, printed = runs[corner]
        curves[corner] = {}
        for name, columns in files.items():
            curves[corner].update(read_wrdata(path / name, columns))
        figures[corner] = printed
    return curves, figures


def irr_draws(values):
    """{corner: draws} of the image-rejection rows that have draws."""
    draws = {}
    for name in ("image_rejection", "image_rejection_cold"):
        if name not in values:
            raise DatasheetError(f"row {name} has no draws in the run's values.csv")
        for corner, found in values[name].values.items():
            draws[corner] = sorted(found)
    return draws


# plots

def figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    fig, axes = plt.subplots(rows, 1, figsize=PLOT_SIZE, dpi=PLOT_DPI, sharex=True)
    return plt, fig, axes


def save(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=PLOT_DPI)
    plt.close(fig)
    size = Path(path).stat().st_size
    if size > PLOT_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, over {PLOT_BYTES}")


def plot_gain(grid, path):
    plt, fig, axes = figure()
    for vdd, points in grid.items():
        temps = [point[0] for point in points]
        line, = axes.plot(temps, [point[1] for point in points], label=f"{vdd:g} V")
        axes.plot(temps, [point[3] for point in points], "o", color=line.get_color())
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Conversion gain, I output (dB)")
    axes.set_title("Conversion gain at tt process, model (lines) and transistors (points)")
    axes.legend(fontsize=8)
    save(plt, fig, path)


def plot_lna(curves, path):
    plt, fig, (top, bottom) = figure(2)
    for corner, curve in curves.items():
        frequency = curve["frequency"] / 1e9
        top.plot(frequency, curve["s11_db"], label=corner)
        bottom.plot(frequency, curve["nf_db"], label=corner)
    for axes in (top, bottom):
        for edge in (1.570, 1.581):
            axes.axvline(edge, color="0.6", linewidth=0.8)
    top.set_ylabel("S11 (dB)")
    bottom.set_ylabel("LNA NF (dB)")
    bottom.set_xlabel("Frequency (GHz)")
    top.set_title("LNA input match and noise figure, schematic")
    top.legend(fontsize=8)
    save(plt, fig, path)


def plot_if(curves, path):
    plt, fig, axes = figure()
    for corner, curve in curves.items():
        frequency = curve["frequency"]
        inside = (frequency >= 1e6) & (frequency <= 40e6)
        reference = np.interp(15.75e6, frequency, curve["zif_db"])
        axes.semilogx(frequency[inside] / 1e6, curve["zif_db"][inside] - reference, label=corner)
    for edge in (2, 20):
        axes.axvline(edge, color="0.6", linewidth=0.8)
    axes.set_xticks([1, 2, 5, 10, 20, 40], ["1", "2", "5", "10", "20", "40"])
    axes.set_xlabel("IF (MHz)")
    axes.set_ylabel("IF response, relative to 15.75 MHz (dB)")
    axes.set_title("IF response of one mixer and quad, .ac")
    axes.legend(fontsize=8)
    save(plt, fig, path)


def plot_irr(draws, limit, path):
    plt, fig, axes = figure()
    bins = np.arange(math.floor(min(min(found) for found in draws.values()) / 2) * 2,
                     math.ceil(max(max(found) for found in draws.values()) / 2) * 2 + 2, 2)
    axes.hist([draws[corner] for corner in draws], bins=bins, stacked=True,
              label=[f"{corner}, {len(found)} draws" for corner, found in draws.items()])
    axes.axvline(limit, color="k", linewidth=1, label=f"limit {limit:g} dB")
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.set_xlabel("Image rejection (dB)")
    axes.set_ylabel("Draws")
    axes.set_title("Image rejection over mismatch draws")
    axes.legend(fontsize=8)
    save(plt, fig, path)


# the model's two odd-order stages at tt, the LNA and then the I mixer
STAGE_FIGURES = ("lna_g1", "lna_g3_per_v2", "lna_g5_per_v4",
                 "mixer_g1_i", "mixer_g3_i_per_v2", "mixer_g5_i_per_v4", "mixer_g7_i_per_v6")
IF_LOAD_OHM = 10e3

# the two chain transients of the model bench: the chain bench's own EMF and the large one
CHAIN_SMALL_DBM = 10 * math.log10(2e-3 ** 2 / (8 * 100) / 1e-3)
CHAIN_FIGURES = ("chain_gain_i_db", "chain_gain_large_i_db", "compression_input_dbm",
                 "chain_if_cm_large_v", "model_if_cm_large_v", "if_cm_limit_dbm")


def chain_points(parameters):
    """Input power, I output power into 10 kohm and gain change of the chain transients at tt."""
    absent = [name for name in CHAIN_FIGURES if name not in parameters]
    if absent:
        raise DatasheetError(f"model bench at tt printed no {', '.join(absent)}, so no compression plot")
    input_dbm = np.array([CHAIN_SMALL_DBM, parameters["compression_input_dbm"]])
    gain_db = np.array([parameters["chain_gain_i_db"], parameters["chain_gain_large_i_db"]])
    half_emf = np.sqrt(2 * 100 * 1e-3 * 10 ** (input_dbm / 10))
    output = half_emf * 10 ** (gain_db / 20)
    output_dbm = 10 * np.log10(output ** 2 / (2 * IF_LOAD_OHM) / 1e-3)
    return input_dbm, output_dbm, gain_db - gain_db[0]


def compression(parameters):
    """Available input power, I output power into the 10 kohm load and the 1 dB point, from
    the model's stages at tt. The curve stops at the largest level that the fit saw."""
    try:
        model = importlib.import_module("purebandfront.model")
    except ImportError as error:
        raise DatasheetError(f"purebandfront.model is not there ({error}), so no compression plot")
    absent = [name for name in (*STAGE_FIGURES, "compression_top_v", "ip1db_i_dbm")
              if name not in parameters]
    if absent:
        raise DatasheetError(f"model bench at tt printed no {', '.join(absent)}, so no compression plot")
    lna = model.OddStage(*(parameters[name] for name in STAGE_FIGURES[:3]))
    mixer = model.OddStage(*(parameters[name] for name in STAGE_FIGURES[3:]))
    top = parameters["compression_top_v"]
    try:
        point_amplitude = model.input_compression([lna, mixer], top)
        point = model.available_power_dbm(point_amplitude)
    except model.ModelError as error:
        raise DatasheetError(f"model compression at tt: {error}")

    # The bench prints its figures to four decimals, so the rebuilt point may differ a little.
    if abs(point - parameters["ip1db_i_dbm"]) > 0.05:
        raise DatasheetError(f"the model's stages give a 1 dB point of {point:.2f} dBm against "
                             f"the model bench's ip1db_i_dbm of {parameters['ip1db_i_dbm']:.2f} dBm")

    # The odd-order fits turn over outside their levels, so the curve stops at 3 dB of
    # compression, or earlier where the output stops rising. It starts at the small chain run.
    amplitude = np.geomspace(min(top * 1e-2, math.sqrt(2 * 100 * 1e-3 * 10 ** (CHAIN_SMALL_DBM / 10))),
                             top, 201)
    output = mixer(lna(amplitude))
    change = 20 * np.log10(np.abs(output / (lna.gain * mixer.gain * amplitude)))
    keep = np.cumprod((output > 0) & (change > -3) & (np.diff(output, prepend=0) > 0)).astype(bool)
    if amplitude[keep][-1] < point_amplitude:
        raise DatasheetError("the model's stages stop rising before their 1 dB point")
    amplitude, output = amplitude[keep], output[keep]
    input_dbm = np.array([model.available_power_dbm(value) for value in amplitude])
    output_dbm = 10 * np.log10(output ** 2 / (2 * IF_LOAD_OHM) / 1e-3)
    linear = output_dbm[0] + input_dbm - input_dbm[0]
    return input_dbm, output_dbm, linear, point


def plot_compression(curve, points, path):
    input_dbm, output_dbm, linear, p1db = curve
    chain_dbm, chain_output_dbm, chain_change = points
    plt, fig, (top, bottom) = figure(2)
    line, = top.plot(input_dbm, output_dbm, label="model")
    top.plot(input_dbm, linear, ":", color="0.5", label="small-signal line")
    top.plot(chain_dbm, chain_output_dbm, "o", color=line.get_color(), label="chain on transistors")
    bottom.plot(input_dbm, output_dbm - linear)
    bottom.plot(chain_dbm, chain_change, "o", color=line.get_color())
    bottom.axhline(-1, color="0.6", linewidth=0.8)
    for axes in (top, bottom):
        axes.axvline(p1db, color="k", linewidth=0.8)
    top.set_ylabel("I output into\n10 kohm (dBm)")
    bottom.set_ylabel("Gain change (dB)")
    bottom.set_xlabel("Available power at the pin (dBm)")
    top.set_title(f"Input compression at tt, model 1 dB point {p1db:.1f} dBm")
    top.legend(fontsize=8)
    save(plt, fig, path)


# document

DESIGN = """\
PureBandFront is the GPS L1 receive front end of an automotive positioning chip, on SKY130
1.8 V devices. It takes the package pin at 1575.42 MHz to quadrature I and Q outputs at a 2 to
20 MHz low IF, and its conversion gain holds within 4 dB from -40 to 125 C over a 1.62 to
1.98 V supply. A differential inductively degenerated cascode LNA drives two LC-folded cascode
mixers, each a cascoded NMOS transconductor with an LC resonator to VDD in place of the folding
current source and a PMOS switching quad. A divide-by-two of two cross-clocked CML latches makes
quadrature from an LO at twice the mixing frequency (3118.5 MHz), and inverter chains drive the
quad gates from VDD down to a regulated rail, VLOW. One bias cell with a static start-up makes a
constant-gm current for the LNA and the mixers and a V/R current for the LO side, and EN turns
it off. The gain holds still because the mixers' gm comes from a reference whose resistor is a
unit of the IF load's own poly, and because the LNA's load is the damped resonator of the
thesis on low-voltage CMOS RF front ends (Section 3.5), which rises with the sheet resistance as
the LNA's Gm falls."""

DIAGRAM = """\
            board                       |                PureBandFront                    |  load
 100 ohm --[C, L Q30]------+- pin ------+-> LNA --AC-->  mixer I (gm, LC fold) -> quad I -+-> IFI  10k||2p
 diff source               500 fF/side  |   |   '--AC--> mixer Q (gm, LC fold) -> quad Q -+-> IFQ  10k||2p
                                        |   |                      ^            ^         |
 LO2 3118.5 MHz --[100 ohm/side]--------+---+--> divider /2 --> 4 inverter chains (I+-,Q+-)
 EN ------------------------------------+-> bias (gm law, V/R law) -> LNA, mixers, LO bias|
                                        |   drawn core (lo_core): divider, buffers, quads |"""

CORNER_TEXT = {
    "tt": ("tt", "1.8", "27", "typical"),
    "ss_hot": ("ss", "1.62", "125", "high"),
    "ff_cold": ("ff", "1.98", "-40", "low"),
    "ss_cold": ("ss", "1.62", "-40", "high"),
    "ff_hot": ("ff", "1.62", "125", "low"),
}

PLOTS = {
    "gain": "datasheet_gain.png",
    "lna": "datasheet_lna.png",
    "if": "datasheet_if.png",
    "irr": "datasheet_irr.png",
    "compression": "datasheet_compression.png",
}
LAYOUT = "lo_core_layout.png"


def pin_table(common_mode):
    low, high = min(common_mode), max(common_mode)
    return rst_table(["Pin", "Direction", "Description"], [
        ["VDD, VSS", "supply", "1.62 to 1.98 V"],
        ["RFP, RFN", "in", "GPS L1 at 1575.42 MHz from a 100 ohm differential source, matched "
         "off chip by a series capacitor per side and one floating Q 30 coil across the pins. "
         "Pad, ESD and package come to 500 fF per side."],
        ["LO2P, LO2N", "in", "3118.5 MHz differential square wave, 0.6 V peak to peak per side "
         "from 100 ohm per side, 25 ps edges. AC-coupled and biased inside."],
        ["IFIP, IFIN, IFQP, IFQN", "out", f"I and Q at the low IF. Each pair is specified into "
         f"10 kohm and 2 pF across it. The common mode is {low:.2f} to {high:.2f} V at the five "
         f"sign-off corners, and lower at {UNPAIRED}."],
        ["EN", "in", "CMOS level. High runs the front end. Low turns every bias current off, "
         "clamps every bias line and VLOW to its rail and parks every quad gate at VDD."],
    ], widths=[20, 10, 70])


def corner_table():
    return rst_table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors and capacitors"],
                     [[name, *CORNER_TEXT[name]] for name in CORNERS])


def paragraph(*sentences):
    return textwrap.fill(" ".join(sentences), width=96, break_on_hyphens=False)


def heading(title, mark="-"):
    return [title, mark * len(title), ""]


def min_max(values, unit):
    everything = [value for found in values.values() for value in found]
    return f"{number(min(everything))} to {number(max(everything))} {unit}"


PASSIVE_CROSSINGS = ("tt_high_rc", "tt_low_rc")


def crossing_row(crossings, values, name):
    """{corner: [values]} of one row of the crossings run."""
    if name not in values:
        raise DatasheetError(f"{crossings} holds no {name}")
    return values[name].values


def largest_at(values):
    return max(values, key=lambda corner: max(values[corner]))


def supply_over_passives(crossings, values):
    """Largest supply current at tt process, 1.8 V and 27 C over the passives' corners, and where."""
    found = crossing_row(crossings, values, "supply_current")
    missing = [corner for corner in PASSIVE_CROSSINGS if corner not in found]
    if missing:
        raise DatasheetError(f"{crossings} has no supply_current at {', '.join(missing)}")
    where = largest_at({corner: found[corner] for corner in PASSIVE_CROSSINGS})
    return max(found[where]), where


def powerdown_over_crossings(crossings, values, corners=CROSSING_CORNERS):
    """Largest power-down current over the crossings, and its process, supply and temperature."""
    found = crossing_row(crossings, values, "powerdown_current")
    where = largest_at(found)
    with Path(corners).open("rb") as handle:
        defined = {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}
    if where not in defined:
        raise DatasheetError(f"{corners} defines no crossing {where}")
    corner = defined[where]
    return max(found[where]), f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C"


def write(run, sweeps, doc, config=CONFIG, pending=PENDING, crossings=CROSSINGS,
          crossing_corners=CROSSING_CORNERS):
    rows, corners = read_config(config)
    if tuple(corners) != CORNERS:
        raise DatasheetError(f"{config} has corners {corners}, not {list(CORNERS)}")
    name, verdict = run_name(run)
    values = read_values(run / "spec" / "values.csv")
    covered = [corner for corner in CORNERS
               if any(corner in found.values for found in values.values())]
    if verdict is not None and covered != list(CORNERS):
        raise DatasheetError(f"the whole run {run} covers {covered}, not {list(CORNERS)}")
    if not covered:
        raise DatasheetError(f"{run} holds no value at any of {list(CORNERS)}")
    models = model_figures(run, covered)
    table_lines, gain_spread = electrical(rows, values, run, covered)
    items = read_pending(pending)
    crossing_values = read_values(Path(crossings) / "spec" / "values.csv")
    supply_max, supply_where = supply_over_passives(crossings, crossing_values)
    supply_typical = values["supply_current"].values["tt"][0]
    powerdown_max, powerdown_where = powerdown_over_crossings(crossings, crossing_values,
                                                              crossing_corners)

    # every input read before any file is written
    grid = gain_grid(sweeps / "model")
    lna, _ = corner_curves(sweeps / "curves", "lna_curves", CURVE_CORNERS, {
        "s11.txt": ("frequency", "s11_db"), "nf.txt": ("frequency", "nf_db")})
    response, if_figures = corner_curves(sweeps / "curves", "if_response", IF_CORNERS, {
        "if_response.txt": ("frequency", "zif_db")})
    draws = irr_draws(values)
    irr_limit = next(row["min"] for row in rows if row["name"] == "image_rejection")
    curve = compression(models[TYPICAL])
    points = chain_points(models[TYPICAL])
    if not (doc / LAYOUT).is_file():
        raise DatasheetError(f"{doc / LAYOUT} is missing; make layout-plot draws it")
    if "f_if_pole_i_mhz" not in models[TYPICAL]:
        raise DatasheetError("model bench at tt printed no f_if_pole_i_mhz")
    for corner in IF_CORNERS:
        if "if_pole_mhz" not in if_figures[corner]:
            raise DatasheetError(f"if_response at {corner} printed no if_pole_mhz")

    common_mode = [value for found in values["if_common_mode"].values.values() for value in found]
    startup = values["bias_startup"].values
    powerdown = values["powerdown_current"].values
    model_errors = [figures["gain_error_db"] for figures in models.values()]
    compression_errors = [figures["compression_error_db"] for figures in models.values()]
    chain_source = netlist_source(run, "model")
    if models[TYPICAL]["if_cm_limit_dbm"] < models[TYPICAL]["compression_input_dbm"]:
        common_mode_note = ("The common mode therefore leaves the range below the 1 dB point, and a "
                            "direct-coupled next stage must accept it up to there.")
    else:
        common_mode_note = "The common mode therefore stays within the range up to the 1 dB point."
    grid_errors = [abs(point[1] - point[3]) for points in grid.values() for point in points]
    pole = min(figures["if_pole_mhz"] for figures in if_figures.values())
    droop = max(if_droop(found) for found in response.values())
    draw_counts = joined([f"{len(found)} at {corner}" for corner, found in draws.items()])
    grid_source = netlist_source(sweeps / "model", "model")
    lna_source = netlist_source(sweeps / "curves", "lna_curves")
    if_source = netlist_source(sweeps / "curves", "if_response")
    irr_source = netlist_source(run, "irr")
    benches = {row["figure"].split(".")[0] for row in rows if row["name"] not in LEFT_OUT}
    extracted = sorted(set().union(*[extracted_cells(run, bench) for bench in benches
                                     if bench != "model"]))

    plot_gain(grid, doc / PLOTS["gain"])
    plot_lna(lna, doc / PLOTS["lna"])
    plot_if(response, doc / PLOTS["if"])
    plot_irr(draws, irr_limit, doc / PLOTS["irr"])
    plot_compression(curve, points, doc / PLOTS["compression"])

    if verdict is None:
        origin = (f"the run ``signoff sim {config}`` in {run} ({name}) at {joined(covered)} alone, "
                  "which is not a whole run and has no verdict,")
    else:
        origin = (f"the whole run ``signoff run {config}`` in {run} ({name}), whose verdict was "
                  f"SIGNOFF {verdict},")
    if extracted:
        netlists = (f"In every bench of that configuration that holds it, {joined(extracted)} is "
                    "simulated from its extracted drawing (Magic's netlist with each device's "
                    "fingers merged), and the other blocks from their schematics.")
    else:
        netlists = "Every bench of that run simulated the schematics alone."

    title = "PureBandFront datasheet"
    text = [
        title, "=" * len(title), "",
        f".. generated by purebandfront/datasheet.py (make datasheet) from {run}; do not edit", "",
        DESIGN, "",
        "::", "", *["   " + line for line in DIAGRAM.splitlines()], "",
        *heading("Source of the figures"),
        paragraph(
            f"This page is generated by purebandfront/datasheet.py (``make datasheet``) from {origin}",
            f"and from the sweeps of ``make datasheet-runs`` in {sweeps}.", netlists,
            "The Source column of the electrical table says which netlists each row comes from.",
            "Rows marked model come from the front-end model (purebandfront/model.py), whose",
            "parameters are fitted to block runs at the same corner."), "",
        *heading("Pins and interface"),
        pin_table(common_mode), "",
        paragraph(
            f"The IF common mode runs from {min(common_mode):.2f} to {max(common_mode):.2f} V at",
            f"the five sign-off corners (chain bench), and lower at {UNPAIRED}. A",
            "direct-coupled next stage therefore needs a PMOS input",
            "pair, because an NMOS pair would be off at the low end, and AC coupling works as well.",
            "Every gain on this page is taken into 10 kohm and 2 pF across each pair, so the next",
            "stage must load the outputs no more than that. The Q output leads the I output by 90",
            "degrees for RF above the LO."), "",
        *heading("Operating conditions"),
        paragraph(
            "The front end works from 1.62 to 1.98 V and from -40 to 125 C. Every row below is",
            "held at the five corners of the sign-off configuration, where the passives follow",
            "the transistors. These corners never pair 1.98 V with 125 C, where the IF common mode",
            "falls below the range given here and the power-down current rises above it:"), "",
        corner_table(), "",
        *heading("Electrical characteristics"),
        paragraph(
            "Min and max cover the corners and, where a row has mismatch draws, every draw. Typ",
            "is the tt value, or the median of the draws at tt, and where a row prints one figure",
            "for each output it covers both. A row held at fewer corners names them in its",
            "conditions. The limit is the specification's, or the project's own where the",
            "specification sets none."), "",
        rst_table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Source"],
                  table_lines, widths=[18, 24, 7, 7, 7, 6, 14, 17]), "",
        paragraph(
            f"The gain spread over the corners, highest less lowest, is {gain_spread:.2f} dB",
            "against the specification's 4 dB."), "",
        paragraph(
            f"The supply current at tt, 1.8 V and 27 C is {supply_typical:.2f} mA with typical",
            f"passives and {supply_max:.2f} mA at most over the passives' corners ({supply_where},",
            f"from ``make crossings`` in {crossings}). The specification's 25 mA holds at typical",
            "passives, where it is set."), "",
        *heading("Power-down and start-up"),
        paragraph(
            "With EN low and LO2 still running, the supply current is",
            f"{min_max(powerdown, 'uA')} at the five corners (bias bench), {number(powerdown_max)} uA",
            f"at {powerdown_where} (Crossings), and higher at {UNPAIRED}. From a supply",
            "ramp, or from EN rising, every bias current settles within",
            f"2 % of its final value in {min_max(startup, 'us')} (bias bench)."), "",
        *heading("Conversion gain over temperature and supply"),
        f".. image:: {PLOTS['gain']}", "",
        paragraph(
            "The model's gain of the I output (lines) against the whole chain on transistors",
            f"({grid_source}, points) at tt process from -40 to 125 C at 1.62, 1.8 and 1.98 V,",
            "from ``signoff sim`` of the model bench over that grid. The two differ by at most",
            f"{max(grid_errors):.2f} dB on the grid, and the model's gain error is at most",
            f"{max(abs(error) for error in model_errors):.2f} dB at the corners of the run.",
            "Plot by purebandfront/datasheet.py."), "",
        *heading("Input match and noise figure"),
        f".. image:: {PLOTS['lna']}", "",
        paragraph(
            "S11 into 100 ohm differential with the pin model, and the LNA's noise figure with",
            f"the source at 290 K, from .ac and .noise ({lna_source}) on the LNA loaded by both",
            f"mixers (benches/lna_curves.sp) at {joined(CURVE_CORNERS)}. The grey lines mark 1570 and",
            "1581 MHz. Plot by purebandfront/datasheet.py."), "",
        *heading("IF response"),
        f".. image:: {PLOTS['if']}", "",
        paragraph(
            "The differential transimpedance of one mixer's IF side relative to its value at",
            f"15.75 MHz, from .ac ({if_source}) on the mixer and one quad with the quad held in",
            "one state (benches/if_response.sp). The test current goes in at the IF nodes,",
            "where the on switches deliver the down-converted current, and the RF side's tanks",
            f"are left out. The 3 dB point is at {pole:.0f} MHz or above at {joined(IF_CORNERS)},",
            f"and the response falls by at most {droop:.2f} dB from 2 to 20 MHz. The model's IF",
            f"pole at tt, from its fitted IF load, is at {models[TYPICAL]['f_if_pole_i_mhz']:.0f} MHz.",
            "Plot by purebandfront/datasheet.py."), "",
        *heading("Image rejection over mismatch"),
        f".. image:: {PLOTS['irr']}", "",
        paragraph(
            f"Image rejection of the run's fixed-seed mismatch draws ({draw_counts}), untrimmed,",
            f"from the irr bench ({irr_source}). Plot by purebandfront/datasheet.py."), "",
        *heading("Input compression"),
        f".. image:: {PLOTS['compression']}", "",
        paragraph(
            "Power of the I output into its 10 kohm load against the available power at the pin,",
            "and its departure from the small-signal line, from the front-end model's two",
            "odd-order stages (LNA and mixer) fitted at tt (line). The mixer's levels are run",
            "with the LNA's common-mode second harmonic at its inputs, because the",
            "pseudo-differential transconductors mix it with the fundamental and lose gain to it.",
            "The curve stops at 3 dB of compression or at the largest level that the fits saw,",
            "because the fitted polynomials turn over beyond. The points are the model bench's",
            f"two transients of the whole chain on transistors ({chain_source}), at",
            f"{CHAIN_SMALL_DBM:.0f} dBm and at the model's own 1 dB point, where the chain's gain",
            f"has fallen by {-points[2][1]:.2f} dB. The 1 dB point of the I output is",
            f"{curve[3]:.1f} dBm, and the model's gain drop there differs from the chain's by at",
            f"most {max(compression_errors):.2f} dB at the corners of the run.",
            "Plot by purebandfront/datasheet.py."), "",
        paragraph(
            "The IF common mode rises with the input, because the quad switches rectify the RF",
            "at their sources. From the model's curve through the mixer runs' IF DC levels, it leaves",
            f"0.25 to 0.8 V at {models[TYPICAL]['if_cm_limit_dbm']:.1f} dBm at tt. At the model's",
            f"1 dB point the model gives {models[TYPICAL]['model_if_cm_large_v']:.2f} V and the",
            f"chain {models[TYPICAL]['chain_if_cm_large_v']:.2f} V.", common_mode_note), "",
        *heading("Layout of the LO core"),
        f".. image:: {LAYOUT}", "",
        "The drawn LO core. Picture by layout/plot.py (``make layout-plot``).", "",
        *heading("Open items"),
        paragraph(
            "The pending list of the configuration holds these items. A row of the table among",
            "them is printed above with what was measured:"), "",
        *[textwrap.fill(f"* ``{key}``: {reason}", width=96, subsequent_indent="  ")
          for key, reason in items], "",
    ]
    (doc / "datasheet.rst").write_text("\n".join(text))
    return name


def if_droop(curve):
    frequency, response = curve["frequency"], curve["zif_db"]
    if frequency[0] > 2e6 or frequency[-1] < 20e6:
        raise DatasheetError("the IF response does not span 2 to 20 MHz")
    inside = np.concatenate(([2e6], frequency[(frequency > 2e6) & (frequency < 20e6)], [20e6]))
    levels = np.interp(inside, frequency, response)
    return float(levels[0] - levels.min())


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) > 3:
            raise DatasheetError("usage: python3 -m purebandfront.datasheet [RUN [SWEEPS [DOC]]]; the supply over the passives and the power-down current over the crossings come from build/crossings")
        run, sweeps, doc = [*argv, *["build/signoff/purebandfront", "build/datasheet", "doc"][len(argv):]]
        name = write(Path(run), Path(sweeps), Path(doc), crossings=Path(CROSSINGS))
        print(f"datasheet: {Path(doc) / 'datasheet.rst'} from {run} ({name})")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
