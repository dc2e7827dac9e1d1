"""Loop gain of the bias cell's V/R loop, broken at xamp's gate."""

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

IB_DIV_WINDOW_UA = (50.0, 200.0)
TIMEOUT_S = 600

DECK = """\
PureBandFront vr: loop gain of the V/R loop in the bias cell, broken at xamp's gate
.include {header}
.include {netlist}

{subckt}

vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
xbias vdd 0 en ib_lna vb_mix vc_mix ib_div bias_vr

* IB_LNA into the LNA's five reference fingers, IB_DIV into lo_bias's reference diode
xlnaref1 ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlnaref2 ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlnaref3 ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlnaref4 ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlnaref5 ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
vsdiv ib_div div_ref 0
xdivref div_ref div_ref 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
op
echo "op_plot = $curplot"
let idiv = i(vsdiv)
echo "ib_div = $&idiv"
ac dec 20 1 10g
echo "ac_plot = $curplot"
let loop = -v(xbias.vrx) / v(xbias.vrx_gate)
wrdata loop.txt loop
.endc
.end
"""


def fail(message):
    print(f"vr: {message}", file=sys.stderr)
    sys.exit(1)


def broken_bias(netlist):
    match = re.search(r"^\.subckt\s+bias\s.*?^\.ends\b[^\n]*", netlist, re.M | re.S | re.I)
    if not match:
        fail("no .subckt bias in the netlist")
    lines = match.group(0).splitlines()
    lines[0] = re.sub(r"^\.subckt\s+bias", ".subckt bias_vr", lines[0], flags=re.I)
    lines[-1] = ".ends bias_vr"

    amp = [index for index, line in enumerate(lines) if line.split()[:1] == ["xamp"]]
    if len(amp) != 1:
        fail(f"expected one xamp in the bias cell, found {len(amp)}")
    fields = lines[amp[0]].split()
    if fields[2].lower() != "vrx":
        fail(f"xamp's gate is {fields[2]}, not vrx")
    fields[2] = "vrx_gate"
    lines[amp[0]] = " ".join(fields)

    # Voltage injection alone is exact here. xamp's gate is a small capacitor against the
    # 20 pF on vrx, so it barely loads the break until well past crossover.
    lines.insert(amp[0] + 1, "vbreak vrx_gate vrx dc 0 ac 1")
    return "\n".join(lines)


def read_loop(path):
    points = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            frequency, real, imag = (float(field) for field in fields)
        except ValueError:
            fail(f"unreadable line in {path.name}: {line!r}")
        points.append((frequency, complex(real, imag)))
    if len(points) < 2:
        fail(f"{path.name} holds {len(points)} points")
    return points


def margins(points):
    magnitude_db = [20 * math.log10(abs(value)) for _, value in points]
    phase = [math.degrees(cmath.phase(points[0][1]))]
    for (_, previous), (_, value) in zip(points, points[1:]):
        phase.append(phase[-1] + math.degrees(cmath.phase(value / previous)))

    if abs(phase[0]) > 30:
        fail(f"loop phase at {points[0][0]:g} Hz is {phase[0]:.1f} deg, not a negative feedback loop")
    if magnitude_db[0] <= 0:
        fail(f"loop gain at {points[0][0]:g} Hz is {magnitude_db[0]:.2f} dB")

    # first fall through 0 dB, interpolated in log frequency
    for index in range(1, len(points)):
        if magnitude_db[index] <= 0 < magnitude_db[index - 1]:
            share = magnitude_db[index - 1] / (magnitude_db[index - 1] - magnitude_db[index])
            low, high = math.log10(points[index - 1][0]), math.log10(points[index][0])
            crossover = 10 ** (low + share * (high - low))
            crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
            return 180 + crossing_phase, magnitude_db[0], crossover
    fail(f"no 0 dB crossover up to {points[-1][0]:g} Hz")


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        run_dir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        fail(f"{missing} is not set")

    deck = DECK.format(header=header, netlist=netlist, subckt=broken_bias(Path(netlist).read_text()))
    (run_dir / "vr.sp").write_text(deck)
    for stale in ("loop.txt", "vr.log"):
        (run_dir / stale).unlink(missing_ok=True)

    try:
        result = subprocess.run(
            ["ngspice", "-b", "vr.sp"], cwd=run_dir, capture_output=True, text=True, timeout=TIMEOUT_S
        )
    except subprocess.TimeoutExpired:
        fail(f"ngspice ran past {TIMEOUT_S} s")
    log = result.stdout + result.stderr
    (run_dir / "vr.log").write_text(log)
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode} (vr.log)")
    errors = [line for line in log.splitlines() if re.search(r"\berror\b|aborted", line, re.I)]
    if errors:
        fail(f"ngspice reported: {errors[0].strip()} (vr.log)")

    # When Newton, gmin and source stepping all fail, ngspice falls back to a transient op
    # and goes on with a point that is not exactly converged, so we count that as a failure.
    if "Transient op started" in log:
        fail("the operating point needed ngspice's transient fallback (vr.log)")

    # A failed op or ac leaves the previous plot current, and the script goes on with it.
    found = dict(re.findall(r"^(op_plot|ac_plot|ib_div) = (\S+)", log, re.M))
    if not found.get("op_plot", "").startswith("op") or not found.get("ac_plot", "").startswith("ac"):
        fail(f"the operating point or the .ac did not complete: {found} (vr.log)")
    if "ib_div" not in found:
        fail("no IB_DIV current in vr.log")
    ib_div_ua = float(found["ib_div"]) * 1e6
    low, high = IB_DIV_WINDOW_UA
    if not low <= ib_div_ua <= high:
        fail(f"IB_DIV is {ib_div_ua:.2f} uA, outside {low:g} to {high:g} uA: not the working point")

    phase_margin, loop_gain, crossover = margins(read_loop(run_dir / "loop.txt"))
    print(f"ib_div_ua = {ib_div_ua:.4f}")
    print(f"phase_margin_deg = {phase_margin:.3f}")
    print(f"loop_gain_db = {loop_gain:.3f}")
    print(f"crossover_mhz = {crossover / 1e6:.4f}")


if __name__ == "__main__":
    main()
