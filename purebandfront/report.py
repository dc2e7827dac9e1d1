"""Results tables from the spec/values.csv of a signoff run.

    python3 -m purebandfront.report readme RUN_FOLDER CONFIG        rewrites README.md's table
    python3 -m purebandfront.report crossings RUN_FOLDER CONFIG OUT  writes the crossings page
    python3 -m purebandfront.report pex MAGIC_RUN MERGED_RUN OUT     writes the extracted-core page

RUN_FOLDER is the run's out folder (build/signoff/purebandfront for a whole run). The tables
print what signoff measured and its own status line for each row; nothing is judged here.
"""

import csv
import subprocess
import sys
import tomllib
from collections import defaultdict
from datetime import datetime, timezone
from pathlib import Path

README_BEGIN = "<!-- results: begin -->"
README_END = "<!-- results: end -->"
FIELDS = ("row", "where", "value", "unit", "netlist")


class ReportError(ValueError):
    pass


def read_config(path):
    """Rows and corners of a configuration, its includes first, in file order."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such configuration")
    with path.open("rb") as handle:
        config = tomllib.load(handle)
    rows, corners = [], []
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_rows, more_corners = read_config(Path(name))
        rows += more_rows
        corners += more_corners
    rows += config.get("spec", [])
    corners += [corner["name"] for corner in config.get("corner", [])]
    return rows, corners


def read_values(path):
    """{row: {corner: [values]}} and {row: netlist kinds} from a values.csv."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} was not written")
    values = defaultdict(lambda: defaultdict(list))
    netlists = defaultdict(set)
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != FIELDS:
            raise ReportError(f"{path}: header {reader.fieldnames} is not {list(FIELDS)}")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ReportError(f"{path}:{number}: value {record['value']!r} is no number")
            # "tt", "tt sample 3" or "tt, sigma of 20 samples"
            corner = record["where"].split(",")[0].split(" sample ")[0].strip()
            values[record["row"]][corner].append(value)
            netlists[record["row"]].add(record["netlist"])
    if not values:
        raise ReportError(f"{path} holds no values")
    return values, netlists


def read_status(path):
    """Status column of table.md by row text (the row's about)."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} was not written")
    status = {}
    for line in path.read_text().splitlines()[2:]:
        # a "|" inside a cell comes escaped as "\|"
        cells = [cell.strip().replace("\x00", "|")
                 for cell in line.strip().replace("\\|", "\x00").strip("|").split("|")]
        if len(cells) < 8:
            raise ReportError(f"{path}: unparsed line {line!r}")
        status[cells[0]] = cells[-1]
    return status


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts)
    if row.get("stretch"):
        text += " (stretch)"
    if row.get("samples"):
        text += f", {row['samples']} draws"
        if row.get("statistic"):
            text += f" ({row['statistic']})"
    return text


def cell_text(values):
    if not values:
        return ""
    low, high = f"{min(values):.4g}", f"{max(values):.4g}"
    return low if low == high else f"{low} to {high}"


def table(run, config):
    """Header and lines of the rows-by-corners table, and the corners shown."""
    rows, corners = read_config(config)
    values, netlists = read_values(Path(run) / "spec" / "values.csv")
    status = read_status(Path(run) / "spec" / "table.md")
    values = dict(values)
    shown = [corner for corner in corners
             if any(corner in values.get(row["name"], {}) for row in rows)]
    header = ["Row", "Limit", "Unit", *shown, "Netlist", "Status"]
    lines = []
    for row in rows:
        name = row["name"]
        if name not in values:
            lines.append([name, limit_text(row), row.get("unit", ""), *[""] * len(shown),
                          "", status.get(row.get("about", ""), "not run")])
            continue
        lines.append([
            name,
            limit_text(row),
            row.get("unit", ""),
            *[cell_text(values[name].get(corner, [])) for corner in shown],
            ", ".join(sorted(netlists[name])),
            status.get(row.get("about", ""), "not in table.md"),
        ])
    return header, lines


def run_name(run):
    """The run's commit and time, from git and the values file."""
    values = Path(run) / "spec" / "values.csv"
    stamp = datetime.fromtimestamp(values.stat().st_mtime, timezone.utc)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    return f"commit {commit}, {stamp:%Y-%m-%d %H:%M} UTC"


def markdown(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(out)


def rst(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(out)


def readme(run, config, readme_path="README.md"):
    text = Path(readme_path).read_text()
    if text.count(README_BEGIN) != 1 or text.count(README_END) != 1:
        raise ReportError(f"{readme_path} must hold {README_BEGIN} and {README_END} once each")
    header, lines = table(run, config)
    body = (f"{README_BEGIN}\nGenerated by purebandfront/report.py from `signoff run {config}` "
            f"({run_name(run)}); do not edit.\n\n{markdown(header, lines)}\n{README_END}")
    head, rest = text.split(README_BEGIN)
    _, tail = rest.split(README_END)
    Path(readme_path).write_text(head + body + tail)


PAGES = {
    "crossings": ("Crossings", "make crossings", [
        "Each bench ran once at every crossing with `signoff sim`, lo_core from its drawn core. The",
        "Status column is signoff's own line for the worst value over the crossings of the",
        "run. The run names its corners, so rows that the configuration holds at tt alone",
        "(conv_gain_tt, function_tt, supply_current) are judged at every crossing too,",
        "against limits that the specification sets at tt only."]),
    "lo-crossings": ("LO core at the crossings", "make crossings", [
        "The lo bench ran once at every crossing with `signoff sim` on the drawn core, from the",
        "merged extracted netlist (benches/lo_crossings.toml). The Status column is signoff's",
        "own line for the worst value over the crossings of the run."]),
}

# figures of the lo bench compared between Magic's netlist and the merged one
PEX_FIGURES = ["phase_error_deg", "divider_swing_v", "gate_fall_ps", "gate_rise_ps",
               "ibuf_ma", "idiv_ma", "iswitch_ma"]
PEX_TEXT = [
    "The lo bench ran once at each locked corner with `signoff sim` on the drawn core twice:",
    "from Magic's own netlist, where every finger is a device (signoff/lo_core.toml), and from",
    "the same netlist with each device's parallel fingers merged into one multiplied device",
    "(purebandfront/fingers.py), which signoff/purebandfront.toml simulates because it runs",
    "several times faster. Both carry the same wiring capacitors. The last column is the",
    "largest difference between the two over the corners."]


def page(kind, run, config, out):
    title, target, text = PAGES[kind]
    lines = [title, "=" * len(title), "",
             f".. generated by purebandfront/report.py ({target}) from {run}, {run_name(run)}",
             "", *text, "", rst(*table(run, config)), ""]
    Path(out).write_text("\n".join(lines))


def bench_figures(run, bench):
    """{corner: {figure: value}} from each corner's run.log ("name = number" lines)."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise ReportError(f"no runs of {bench} in {run}")
    found = {}
    for log in sorted(folder.glob("*/run.log")):
        figures = {}
        for line in log.read_text(errors="replace").splitlines():
            parts = line.split()
            if len(parts) == 3 and parts[1] == "=":
                try:
                    figures[parts[0]] = float(parts[2])
                except ValueError:
                    continue
        found[log.parent.name] = figures
    if not found:
        raise ReportError(f"no run.log under {folder}")
    return found


def pex_page(magic_run, merged_run, out):
    magic, merged = bench_figures(magic_run, "lo"), bench_figures(merged_run, "lo")
    corners = [corner for corner in magic if corner in merged]
    if not corners:
        raise ReportError("the two runs share no corner")
    header = ["Figure", "Netlist", *corners, "Largest difference"]
    lines = []
    for figure in PEX_FIGURES:
        pairs = [(magic[c].get(figure), merged[c].get(figure)) for c in corners]
        differences = [abs(a - b) for a, b in pairs if a is not None and b is not None]
        worst = f"{max(differences):.4g}" if len(differences) == len(pairs) else "not measured"
        for name, index in (("Magic, per finger", 0), ("merged", 1)):
            cells = ["" if pair[index] is None else f"{pair[index]:.4g}" for pair in pairs]
            lines.append([figure if index == 0 else "", name, *cells, worst if index == 0 else ""])
    title = "Extracted core"
    text = [title, "=" * len(title), "",
            f".. generated by purebandfront/report.py (make pex) from {magic_run} and "
            f"{merged_run}, {run_name(magic_run)}", "", *PEX_TEXT, "", rst(header, lines), ""]
    Path(out).write_text("\n".join(text))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) == 3 and argv[0] == "readme":
            readme(argv[1], argv[2])
        elif len(argv) == 4 and argv[0] == "pex":
            pex_page(*argv[1:])
        elif len(argv) == 4 and argv[0] in PAGES:
            page(*argv)
        else:
            raise ReportError("usage: python3 -m purebandfront.report readme RUN CONFIG | "
                              "crossings|lo-crossings RUN CONFIG OUT | pex MAGIC_RUN MERGED_RUN OUT")
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
