"""Each block's share of the I/Q phase and gain errors over mismatch draws.

    python3 -m purebandfront.shares RUN CORNER FIRST LAST OUT [--jobs N]

RUN is a folder of irr draws from `make mismatch` (RUN/spec/irr/CORNER_sample_N, each with
its run.sp, cells.spice and post.log). For every group of devices below, each draw is run
again in build/shares/GROUP/ with that group's mismatch switched off, and the post script's
figures are compared with the draw's own, draw by draw. The kit's MOSFET models take a
device's threshold mismatch as AGAUSS(0, 1, 1) * slope / sqrt(l * w * mult), and mult enters
nothing else, so mult = 1e12 removes one device's mismatch while every other device keeps
its draw (each instance's AGAUSS value comes in netlist order from the seed). Resistors and
capacitors keep their mismatch in every run.

A group's share is the rms over the draws of (error with all mismatch) - (error with the
group's switched off). The shares of independent groups add in squares to about the whole.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .mismatch import MismatchError, read_draw
from .report import run_name

OFF = "mult=1e12"
FET = re.compile(r"sky130_fd_pr__[np]fet_01v8")
DIVIDER_LINES = {"ip", "in", "qp", "qn"}
GATE_LINES = {"gip", "gin", "gqp", "gqn"}
# the groups, in the order of the page
GROUPS = ["converter pair", "converter mirror", "converter tail", "inverter 2", "inverter 3",
          "inverter 4", "gate driver", "divider", "quad switches", "mixers", "bias and lo_bias"]


def lo_core_group(nodes):
    """The group of one extracted lo_core device from its drain, gate, source and body nets.

    The extraction keeps the schematic's instance path in its internal nets (xbip_o1 is o1
    of the lobuf instance xbip), so a device's place in the chain shows in the nets it joins.
    """
    drain, gate, source = (net.lower() for net in nodes[:3])
    if any(net.startswith("xb") for net in (drain, gate, source)):
        if gate in DIVIDER_LINES:
            return "converter pair"
        if gate.endswith("_dg"):
            return "converter mirror"
        if gate == "nb":
            return "converter tail"
        if gate.endswith("_o1"):
            return "inverter 2"
        if gate.endswith("_o2"):
            return "inverter 3"
        if gate.endswith("_o3") and (drain.endswith("_o4") or source.endswith("_o4")):
            return "inverter 4"
        if gate.endswith("_o3") or gate.endswith("_o4"):
            return "gate driver"
        return None
    if any(net.startswith("xdiv_") or net in DIVIDER_LINES for net in (drain, gate, source)):
        return "divider"
    if gate in GATE_LINES:
        return "quad switches"
    return None


SUBCKT_GROUP = {"mixer": "mixers", "bias": "bias and lo_bias", "lo_bias": "bias and lo_bias"}


def switch_off(text, group):
    """cells.spice with the mismatch of one group's MOSFETs switched off."""
    lines, subckt, count = [], None, 0
    for line in text.splitlines(keepends=True):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            subckt = words[1].lower()
        elif head == ".ends":
            subckt = None
        elif subckt and head.startswith("x") and FET.search(line):
            mine = lo_core_group(words[1:5]) if subckt == "lo_core" else SUBCKT_GROUP.get(subckt)
            if mine == group:
                if re.search(r"\bmult=\S+", line):
                    line = re.sub(r"\bmult=\S+", OFF, line)
                else:
                    line = line.rstrip("\n") + f" {OFF}\n"
                count += 1
        lines.append(line)
    if not count:
        raise MismatchError(f"no device of group {group!r} in the netlist")
    return "".join(lines)


SPICEINIT = """* the kit's ngspice settings, and one thread a run as signoff gives it
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


def run_one(source, folder, group):
    """One draw with one group's mismatch off; its figures, or the post script's reason."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(source / "run.sp", folder / "run.sp")
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "cells.spice").write_text(switch_off((source / "cells.spice").read_text(), group))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    if done.returncode:
        raise MismatchError(f"{folder}: ngspice exit {done.returncode}")
    env = dict(os.environ, SIGNOFF_DIR=str(folder.resolve()))
    post = subprocess.run([sys.executable, "-m", "purebandfront.post", "irr"], env=env,
                          capture_output=True, text=True)
    (folder / "post.log").write_text(post.stdout)
    if post.returncode:
        raise MismatchError(f"{folder}: post script refused the run: {post.stderr.strip()}")
    return read_draw(folder / "post.log")


def rms(values):
    return math.sqrt(sum(v * v for v in values) / len(values))


def page(run, corner, samples, base, shares):
    phase = [base[s]["phase_error_deg"] for s in samples]
    gain = [base[s]["gain_error_db"] for s in samples]
    lines = [
        "Phase and gain error shares over mismatch",
        "=========================================",
        "",
        f".. generated by purebandfront/shares.py (make shares) from {run}, corner {corner}, "
        f"draws {samples[0]} to {samples[-1]}, {run_name(run)}; do not edit",
        "",
        f"The irr bench ran each of {len(samples)} draws at {corner} once with all mismatch "
        "(the draw as make mismatch ran it) and once for each group with that group's MOSFET "
        "mismatch switched off, on the same seeds. A share is the rms over the draws of the "
        "difference; independent shares add in squares. Resistor and capacitor mismatch stays "
        f"on in every run. With all mismatch the phase error rms is {rms(phase):.3f} degree "
        f"and the gain error rms {rms(gain):.3f} dB.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Group switched off",
        "     - Phase error rms left (degree)",
        "     - Share of phase error (degree)",
        "     - Share of gain error (dB)",
    ]
    for group in GROUPS:
        figures = shares[group]
        left = rms([figures[s]["phase_error_deg"] for s in samples])
        share_p = rms([base[s]["phase_error_deg"] - figures[s]["phase_error_deg"] for s in samples])
        share_g = rms([base[s]["gain_error_db"] - figures[s]["gain_error_db"] for s in samples])
        lines += [f"   * - {group}", f"     - {left:.3f}", f"     - {share_p:.3f}",
                  f"     - {share_g:.3f}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run")
    parser.add_argument("corner")
    parser.add_argument("first", type=int)
    parser.add_argument("last", type=int)
    parser.add_argument("out")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--work", default="build/shares")
    args = parser.parse_args(argv)
    try:
        samples = list(range(args.first, args.last + 1))
        sources = {s: Path(args.run) / "spec" / "irr" / f"{args.corner}_sample_{s}" for s in samples}
        base = {s: read_draw(sources[s] / "post.log") for s in samples}
        work = Path(args.work)
        jobs = {(group, s): (sources[s], work / group.replace(" ", "_") / f"{args.corner}_{s}", group)
                for group in GROUPS for s in samples}
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {key: pool.submit(run_one, *job) for key, job in jobs.items()}
            results = {key: future.result() for key, future in futures.items()}
        shares = {group: {s: results[group, s] for s in samples} for group in GROUPS}
        Path(args.out).write_text(page(args.run, args.corner, samples, base, shares))
    except (MismatchError, OSError) as error:
        print(f"shares: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
