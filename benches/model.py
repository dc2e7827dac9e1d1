"""Front-end model fitted from LNA, mixer and LO core runs, against the chain bench at two levels."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from purebandfront import model  # noqa: E402
from purebandfront.extract import (  # noqa: E402
    ExtractionError,
    F_IF,
    F_RF,
    T_IF,
    iq_errors,
    measure,
    phasor,
    read_wrdata,
    stage_split,
)

TIMEOUT_S = 900
F_NOISE = 1575.42e6

# LNA levels, available power in dBm; a short transient each
LNA_LEVELS_DBM = (-30.0, -24.0, -18.0, -12.0, -6.0)
LNA_TSTOP = 50e-9
LNA_WINDOW_PERIODS = 25

# mixer input, differential peak volts: the small level gives the gain, and all six the fit,
# which reaches past the mixer's own 1 dB point near 0.45 V
MIXER_SMALL_V = 0.008
MIXER_LARGE_V = (0.15, 0.3, 0.45, 0.525, 0.6)
# At ss_cold a fifth-order mixer missed its 0.6 V level by 0.15 dB, so the mixer takes seventh
# order on its six levels
MIXER_ORDER = 7

# source EMF of the small chain run, as in the chain bench
CHAIN_VEMF = 2e-3

# the project's range for the IF common mode (if_common_mode row)
IF_COMMON_MODE_V = (0.25, 0.8)

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

COMMON = """\
.include {header}
.include {netlist}
.include {root}/benches/board.spice
.include {root}/benches/stimulus.spice
"""

LNA_REFERENCES = """\
xlnaref1 ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlnaref2 ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlnaref3 ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlnaref4 ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlnaref5 ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
"""

LNA_DECK = """\
PureBandFront model: LNA with the pin model, match and both mixers as load
{common}
vdd vdd 0 {{vdd}}

* balanced source EMF; the source resistors sit in the board model
vemfp emfp 0 dc 0 ac 0.5 sin(0 0 1575e6)
vemfn emfn 0 dc 0 ac 0.5 180 sin(0 0 1575e6)
xboard emfp emfn rfp rfn 0 board

* pin ammeters
vspin rfp lnap 0
vsnin rfn lnan 0

xbias vdd 0 vdd ib_lna vb_mix vc_mix ib_div bias
xdivref ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlna vdd 0 lnap lnan outp outn ib_lna lna

* mixers as the load, folding nodes at VDD, on ammeters that split the output current
vsp outp mixp 0
vsn outn mixn 0
xmixi vdd 0 mixp mixn vdd vdd ifip ifin vb_mix vc_mix mixer
xmixq vdd 0 mixp mixn vdd vdd ifqp ifqn vb_mix vc_mix mixer

* test current into OUTP and out of OUTN for the output impedance
iout outn outp dc 0 ac 0

* KLU breaks .noise
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
echo "op_plot = $curplot"
let gm_p = @m.xlna.xm1p.msky130_fd_pr__nfet_01v8[gm]
let gm_n = @m.xlna.xm1n.msky130_fd_pr__nfet_01v8[gm]
echo "gm_p = $&gm_p"
echo "gm_n = $&gm_n"

* gain, input match and gate drive at the RF
ac lin 1 1575e6 1575e6
echo "ac_plot = $curplot"
let vout = v(outp) - v(outn)
let vgs = v(xlna.gp) - v(xlna.sp)
let vpin = v(lnap)
let ipin = i(vspin)
let vsource = v(xboard.ap)
let isource = (v(emfp) - v(xboard.ap)) / 50
wrdata lna_ac.txt vout vgs vpin ipin vsource isource

* differential impedance on the output, and the LNA's own share of it
alter @vemfp[acmag] = 0
alter @vemfn[acmag] = 0
alter @iout[acmag] = 1
ac lin 41 1175e6 1975e6
echo "z_plot = $curplot"
let zload = v(outp) - v(outn)
let zlna = (v(outp) - v(outn)) / ((2 - i(vsp) + i(vsn)) / 2)
wrdata lna_z.txt zload zlna

* noise figure, the source resistors at 290 K whatever the corner's temperature
alter @iout[acmag] = 0
alter @vemfp[acmag] = 0.5
alter @vemfn[acmag] = 0.5
let dtsource = 16.85 - $temp
alter @r.xboard.rsp[dtemp] = dtsource
alter @r.xboard.rsn[dtemp] = dtsource
noise v(outp, outn) vemfp lin 1 {noise_frequency} {noise_frequency}
echo "noise_plot = $curplot"
let nf_db = 10 * log10(inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 100))
echo "lna_nf_db = $&nf_db"
alter @r.xboard.rsp[dtemp] = 0
alter @r.xboard.rsn[dtemp] = 0
alter @vemfp[acmag] = 0
alter @vemfn[acmag] = 0

{levels}
.endc
.end
"""

LNA_LEVEL = """\
alter @vemfp[sin] = [ 0 {amplitude:.6e} 1575e6 ]
alter @vemfn[sin] = [ 0 {negative:.6e} 1575e6 ]
tran 10p {tstop:.6e} {tstart:.6e} 10p
echo "level_{index}_plot = $curplot"
let emf = v(emfp) - v(emfn)
let out = v(outp) - v(outn)
let outcm = (v(outp) + v(outn)) / 2
wrdata lna_level_{index}.txt emf out outcm
"""

# The cascodes get ammeters in their drains, so the mixer run reads the transconductor's RF
# current apart from the folding tank's. The mixer runs step at 10 ps, which reads the gain
# 0.005 dB off the 5 ps of the chain bench and saves about 30 % of their time, and they settle
# within 0.001 dB by the first IF period, so one period is measured.
MIXER_DECK = """\
PureBandFront model: LO core and both mixers from the LNA's output impedance, {label}
{common}
{probe_mixer}

vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}

* Thevenin source: the LNA's output impedance per side at the RF, as a parallel R and {reactive}
* The LNA's common-mode second harmonic rides on both sides, because the pseudo-differential
* transconductors mix it with the fundamental and take gain from it.
vemfp emfp_f 0 sin(0 {amplitude:.6e} 1575e6)
vemfn emfn_f 0 sin(0 {negative:.6e} 1575e6)
vcmp emfp emfp_f sin(0 {second:.6e} 3150e6 0 0 {second_phase:.4f})
vcmn emfn emfn_f sin(0 {second:.6e} 3150e6 0 0 {second_phase:.4f})
rthp emfp rfp {r_parallel:.6e}
rthn emfn rfn {r_parallel:.6e}
{reactance_p}
{reactance_n}

xlo2 lo2p lo2n lo2_source

* ammeters: RF into the quads, IF out of them
vqip fip_m fip 0
vqin fin_m fin 0
vqqp fqp_m fqp 0
vqqn fqn_m fqn 0
vsip ifip_q ifip 0
vsin ifin_q ifin 0
vsqp ifqp_q ifqp 0
vsqn ifqn_q ifqn 0

xbias vdd 0 en ib_lna vb_mix vc_mix ib_div bias
xmixi vdd 0 rfp rfn fip_m fin_m ifip ifin vb_mix vc_mix mixer_probe
xmixq vdd 0 rfp rfn fqp_m fqn_m ifqp ifqn vb_mix vc_mix mixer_probe
xlobias vdd 0 en ib_div vck vlow vlow lo_bias
xlo vdd vdd 0 en lo2p lo2n ib_div vck vlow fip fin fqp fqn ifip_q ifin_q ifqp_q ifqn_q lo_core
{references}
xloadi ifip ifin if_load
xloadq ifqp ifqn if_load

* the I latch starts a little off balance, so the divider's phase is defined
.ic v(xlo.ip)=1.65 v(xlo.in)=1.45

.save v(emfp) v(emfn) v(rfp) v(rfn) v(ifip) v(ifin) v(ifqp) v(ifqn)
.save v(xmixi.gp) v(xmixi.gn) v(xmixq.gp) v(xmixq.gn)
.save i(v.xmixi.vcasp) i(v.xmixi.vcasn) i(v.xmixq.vcasp) i(v.xmixq.vcasn)
.save i(vqip) i(vqin) i(vqqp) i(vqqn) i(vsip) i(vsin) i(vsqp) i(vsqn)
.tran 10p {{tsettle + tif}} {{tsettle}} 10p

.control
set num_threads=1
run
echo "tran_plot = $curplot"
let emf = v(emfp) - v(emfn)
let vin = v(rfp) - v(rfn)
let vincm = (v(rfp) + v(rfn)) / 2
let ifi = v(ifip) - v(ifin)
let ifq = v(ifqp) - v(ifqn)
let gatei = v(xmixi.gp) - v(xmixi.gn)
let gateq = v(xmixq.gp) - v(xmixq.gn)
let casi = i(v.xmixi.vcasp) - i(v.xmixi.vcasn)
let casq = i(v.xmixq.vcasp) - i(v.xmixq.vcasn)
let quadi = i(vqip) - i(vqin)
let quadq = i(vqqp) - i(vqqn)
let outi = i(vsip) - i(vsin)
let outq = i(vsqp) - i(vsqn)
let vifdc = (v(ifip) + v(ifin) + v(ifqp) + v(ifqn)) / 4
let iifdc = (i(vsip) + i(vsin) + i(vsqp) + i(vsqn)) / 4
set wr_singlescale
set wr_vecnames
wrdata {output} emf vin vincm ifi ifq gatei gateq casi casq quadi quadq outi outq vifdc iifdc
.endc
.end
"""

# The mixer's own noise is read at the RF with each quad held in one state: the schematic quad
# with one gate of each pair at VLOW and the other at VDD, so it passes the RF straight through.
NOISE_DECK = """\
PureBandFront model: mixer noise with the quads held in one state
{common}
.include {root}/cells/quad.spice

vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}

* Thevenin source as in the mixer runs, its resistors silent: the LNA's noise is counted apart
vemfp emfp 0 dc 0 ac 0.5
vemfn emfn 0 dc 0 ac 0.5 180
rthp emfp rfp {r_parallel:.6e} noisy=0
rthn emfn rfn {r_parallel:.6e} noisy=0
{reactance_p}
{reactance_n}

xbias vdd 0 en ib_lna vb_mix vc_mix ib_div bias
xmixi vdd 0 rfp rfn fip fin ifip ifin vb_mix vc_mix mixer
xmixq vdd 0 rfp rfn fqp fqn ifqp ifqn vb_mix vc_mix mixer
xlobias vdd 0 en ib_div vck vlow vlow lo_bias
xqi vdd fip fin ifip ifin vlow vdd quad
xqq vdd fqp fqn ifqp ifqn vlow vdd quad
{references}
xloadi ifip ifin if_load
xloadq ifqp ifqn if_load

.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
echo "op_plot = $curplot"
let iswitch = abs(@m.xqi.xpp.msky130_fd_pr__pfet_01v8[id])
echo "switch_ma = $&iswitch"
ac lin 1 {frequency} {frequency}
echo "ac_plot = $curplot"
let vin = v(rfp) - v(rfn)
let out = v(ifip) - v(ifin)
wrdata noise_ac.txt vin out
alter @vemfn[acphase] = 0
ac lin 1 {second_frequency} {second_frequency}
echo "cm_plot = $curplot"
let vincm = (v(rfp) + v(rfn)) / 2
wrdata noise_cm.txt vincm
alter @vemfn[acphase] = 180
noise v(ifip, ifin) vemfp lin 1 {frequency} {frequency}
echo "noise_plot = $curplot"
let onoise_v = onoise_spectrum
echo "onoise = $&onoise_v"
.endc
.end
"""

class BenchError(RuntimeError):
    pass


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


# Netlist

def subcircuit(netlist, name):
    match = re.search(
        rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", netlist, re.M | re.S | re.I
    )
    if not match:
        raise BenchError(f"no .subckt {name} in the netlist")
    return match.group(0)


def probe_mixer(netlist):
    """The mixer cell as mixer_probe, with a 0 V ammeter in each cascode's drain."""
    lines = subcircuit(netlist, "mixer").splitlines()
    lines[0] = re.sub(r"^\.subckt\s+mixer", ".subckt mixer_probe", lines[0], flags=re.I)
    lines[-1] = ".ends mixer_probe"
    for side, fold in (("p", "FP"), ("n", "FN")):
        found = [index for index, line in enumerate(lines) if line.split()[:1] == [f"xcas{side}"]]
        if len(found) != 1:
            raise BenchError(f"expected one xcas{side} in the mixer cell, found {len(found)}")
        fields = lines[found[0]].split()
        if fields[1].upper() != fold:
            raise BenchError(f"xcas{side}'s drain is {fields[1]}, not {fold}")
        fields[1] = f"cas_{side}"
        lines[found[0]] = " ".join(fields)
        lines.insert(found[0] + 1, f"vcas{side} {fold} cas_{side} 0")
    return "\n".join(lines)


def load_coil(netlist):
    """Inductance (nH) and Q of the LNA load coil, read from the lna cell."""
    for line in subcircuit(netlist, "lna").splitlines():
        fields = line.split()
        if fields[:1] == ["xllp"]:
            values = dict(field.split("=", 1) for field in fields if "=" in field)
            try:
                return parse_spice_number(values["l"]) * 1e9, parse_spice_number(values["q"])
            except (KeyError, ValueError):
                break
    raise BenchError("no load coil xllp with l= and q= in the lna cell")


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def parse_spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


# Running

def simulate(run_dir, name, deck, plots):
    """Run one deck and return its log; every named plot must have been made."""
    (run_dir / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(
            ["ngspice", "-b", f"{name}.sp"], cwd=run_dir, capture_output=True, text=True,
            timeout=TIMEOUT_S,
        )
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode} ({name}.log)")
    errors = [line for line in log.splitlines() if re.search(r"\berror\b|aborted", line, re.I)]
    if errors:
        raise BenchError(f"{name}: ngspice reported: {errors[0].strip()} ({name}.log)")

    # A failed analysis leaves the previous plot current and the script goes on with it.
    made = dict(re.findall(r"^(\w+_plot) = (\S+)", log, re.M))
    for plot, kind in plots.items():
        if not made.get(plot, "").startswith(kind):
            raise BenchError(f"{name}: {plot} did not complete ({name}.log)")
    return log


def echoed(log, name, source):
    match = re.findall(rf"^{name} = (\S+)", log, re.M)
    if len(match) != 1:
        raise BenchError(f"{source}: {name} printed {len(match)} times")
    try:
        value = float(match[0])
    except ValueError:
        raise BenchError(f"{source}: {name} = {match[0]} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{source}: {name} is {value}")
    return value


def read_complex(path, names):
    """Read an .ac wrdata file (wr_singlescale, wr_vecnames) into frequency and complex columns."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise BenchError(f"{path.name} holds no data")
    header = rows[0]
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if header != expected:
        raise BenchError(f"{path.name}: header {' '.join(header)}, expected {' '.join(expected)}")
    try:
        data = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise BenchError(f"{path.name}: a line that is not numbers") from None
    if data.shape[1] != len(expected) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: ragged or non-finite data")
    columns = {"frequency": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return columns


def read_record(path, columns):
    try:
        return read_wrdata(path, ("time",) + tuple(columns))
    except ExtractionError as error:
        raise BenchError(str(error)) from None


# Thevenin source

def thevenin_elements(z_side):
    """The LNA's output impedance per side as a parallel R with a C or an L."""
    admittance = 1 / z_side
    omega = 2 * math.pi * F_RF
    if admittance.real <= 0:
        raise BenchError(f"the LNA's output impedance {z_side:.1f} ohm has no positive real part")
    elements = {"r_parallel": 1 / admittance.real}
    if admittance.imag >= 0:
        capacitance = admittance.imag / omega
        elements["reactive"] = "a C"
        elements["reactance_p"] = f"cthp emfp rfp {capacitance:.6e}"
        elements["reactance_n"] = f"cthn emfn rfn {capacitance:.6e}"
    else:
        inductance = -1 / (omega * admittance.imag)
        elements["reactive"] = "an L"
        elements["reactance_p"] = f"lthp emfp rfp {inductance:.6e}"
        elements["reactance_n"] = f"lthn emfn rfn {inductance:.6e}"
    return elements


# Block runs

def run_lna(run_dir, common, netlist):
    levels = []
    for index, dbm in enumerate(LNA_LEVELS_DBM):
        amplitude = math.sqrt(200 * 1e-3 * 10 ** (dbm / 10))
        period_window = LNA_WINDOW_PERIODS / F_RF
        levels.append(
            LNA_LEVEL.format(
                index=index, amplitude=amplitude, negative=-amplitude, tstop=LNA_TSTOP,
                tstart=LNA_TSTOP - period_window - 1e-9,
            )
        )
    deck = LNA_DECK.format(common=common, noise_frequency=F_NOISE, levels="\n".join(levels))
    plots = {"op_plot": "op", "ac_plot": "ac", "z_plot": "ac", "noise_plot": "noise"}
    plots.update({f"level_{index}_plot": "tran" for index in range(len(LNA_LEVELS_DBM))})
    log = simulate(run_dir, "lna", deck, plots)
    if "Transient op started" in log:
        raise BenchError("lna: the operating point needed ngspice's transient fallback (lna.log)")

    gm = (echoed(log, "gm_p", "lna") + echoed(log, "gm_n", "lna")) / 2
    nf_db = echoed(log, "lna_nf_db", "lna")
    ac = read_complex(run_dir / "lna_ac.txt", ("vout", "vgs", "vpin", "ipin", "vsource", "isource"))
    sweep = read_complex(run_dir / "lna_z.txt", ("zload", "zlna"))
    at_rf = np.flatnonzero(np.isclose(sweep["frequency"], F_RF, rtol=1e-9))
    if at_rf.size != 1:
        raise BenchError("lna: the impedance sweep misses the RF")
    z_load = complex(sweep["zload"][at_rf[0]])
    z_lna_side = complex(sweep["zlna"][at_rf[0]]) / 2

    half_emf = 0.5
    vout, vgs, vpin, ipin = (complex(ac[name][0]) for name in ("vout", "vgs", "vpin", "ipin"))
    vsource, isource = complex(ac["vsource"][0]), complex(ac["isource"][0])
    z_in = 2 * vsource / isource
    gamma = (z_in - model.R_SOURCE) / (z_in + model.R_SOURCE)
    power_match = (vsource * isource.conjugate()).real
    power_pins = (vpin * ipin.conjugate()).real
    omega = 2 * math.pi * F_RF
    gain = abs(vout) / half_emf
    gm_measured = gain / abs(z_load)

    l_load_nh, q_load_coil = load_coil(netlist)
    r_par, r_ser, c_load, fit_rms = model.fit_damped_load(
        sweep["frequency"], sweep["zload"], l_load_nh, q_load_coil
    )
    parameters = model.LnaParameters(
        gm_lna_ms=gm * 1e3,
        c_in_ff=abs(ipin) / (omega * abs(vgs)) * 1e15,
        r_in_ohm=(vpin / ipin).real,
        match_efficiency=power_pins / power_match,
        s11_db=20 * math.log10(abs(gamma)),
        cascode_share=gm_measured / (gm * abs(vgs) / half_emf),
        l_load_nh=l_load_nh,
        q_load_coil=q_load_coil,
        r_par_ohm=r_par,
        r_ser_ohm=r_ser,
        c_load_pf=c_load,
    )
    model.check_parameters(parameters)

    # each level's fundamental, and its common-mode second harmonic over the fundamental squared
    amplitudes_in, amplitudes_out, second = [], [], []
    for index in range(len(LNA_LEVELS_DBM)):
        record = read_record(run_dir / f"lna_level_{index}.txt", ("emf", "out", "outcm"))
        stop = record["time"][-1]
        start = stop - LNA_WINDOW_PERIODS / F_RF
        if record["time"][0] > start + 1e-12:
            raise BenchError(f"lna level {index}: the record is shorter than its window")
        output = phasor(record["time"], record["out"], F_RF, start, stop)
        amplitudes_in.append(abs(phasor(record["time"], record["emf"], F_RF, start, stop)) / 2)
        amplitudes_out.append(abs(output))
        second.append(phasor(record["time"], record["outcm"], 2 * F_RF, start, stop) / output**2)

    return {
        "parameters": parameters,
        "gain": gain,
        "nf_db": nf_db,
        "z_load": z_load,
        "z_lna_side": z_lna_side,
        "load_fit_rms": fit_rms,
        "levels": (amplitudes_in, amplitudes_out),
        "second": (amplitudes_out, second),
    }


def lna_second(lna, amplitude):
    """The LNA's common-mode second harmonic over its fundamental squared, at an output amplitude.

    Magnitude and phase are interpolated between the LNA's levels and held beyond them.
    """
    amplitudes, ratios = lna["second"]
    magnitude = np.interp(amplitude, amplitudes, np.abs(ratios))
    angle = np.interp(amplitude, amplitudes, np.unwrap(np.angle(ratios)))
    return complex(magnitude * np.exp(1j * angle))


MIXER_COLUMNS = (
    "emf", "vin", "vincm", "ifi", "ifq", "gatei", "gateq", "casi", "casq", "quadi", "quadq", "outi", "outq",
    "vifdc", "iifdc",
)


def run_mixer(run_dir, common, probe, thevenin, z_ratio, transfer, lna, level, label):
    """One mixer transient: its RF and IF phasors and IF DC levels over the last IF period.

    The second harmonic's EMF is set so that the mixer inputs see what the LNA's output holds
    at this level, through the source's transfers at the RF and at twice it (run_noise).
    """
    amplitude = level * z_ratio / 2
    expected = transfer["rf"] * (-2j * amplitude)
    wanted = lna_second(lna, abs(expected)) * expected**2
    second = wanted / transfer["cm"]
    name = f"mixer_{label}"
    deck = MIXER_DECK.format(
        common=common, probe_mixer=probe, label=label, amplitude=amplitude, negative=-amplitude,
        second=abs(second), second_phase=math.degrees(np.angle(second)) + 90,
        references=LNA_REFERENCES, output=f"{name}.txt", **thevenin,
    )
    simulate(run_dir, name, deck, {"tran_plot": "tran"})
    record = read_record(run_dir / f"{name}.txt", MIXER_COLUMNS)
    time = record["time"]
    stop = time[-1]
    start = stop - T_IF
    if time[0] > start + 1e-11:
        raise BenchError(f"{name}: the record holds less than one IF period")

    rf = {key: phasor(time, record[key], F_RF, start, stop)
          for key in ("vin", "gatei", "gateq", "casi", "casq", "quadi", "quadq")}
    seen = phasor(time, record["vincm"], 2 * F_RF, start, stop)
    target = lna_second(lna, abs(rf["vin"])) * rf["vin"] ** 2
    intermediate = {key: phasor(time, record[key], F_IF, start, stop)
                    for key in ("ifi", "ifq", "outi", "outq")}
    window = (time >= start) & (time <= stop)
    dc = {key: float(np.trapezoid(record[key][window], time[window]) / (time[window][-1] - time[window][0]))
          for key in ("vifdc", "iifdc")}
    for key, value in {**rf, **intermediate}.items():
        if not math.isfinite(abs(value)) or abs(value) == 0:
            raise BenchError(f"{name}: no tone on {key}")
    return {"rf": rf, "if": intermediate, "dc": dc, "second_error": abs(seen / target - 1)}


def mixer_parameters(run, path):
    rf, intermediate, dc = run["rf"], run["if"], run["dc"]
    gate, cascode, quad = rf[f"gate{path}"], rf[f"cas{path}"], rf[f"quad{path}"]
    output_current, output_voltage = intermediate[f"out{path}"], intermediate[f"if{path}"]
    if dc["iifdc"] <= 0:
        raise BenchError(f"the quads carry no DC into the IF loads ({dc['iifdc']:.3e} A)")
    rl = dc["vifdc"] / dc["iifdc"]
    admittance = output_current / output_voltage
    c_total = admittance.imag / (2 * math.pi * F_IF)
    parameters = model.MixerParameters(
        gm_mix_ms=abs(cascode) / abs(gate) * 1e3,
        coupling=abs(gate) / abs(rf["vin"]),
        eta=abs(quad) / abs(cascode),
        commutation=abs(output_current) / abs(quad) / (2 / math.pi),
        rl_ohm=rl,
        c_if_pf=(c_total - 2 * model.C_IF_EXTERNAL) * 1e12,
    )
    model.check_parameters(parameters)
    return parameters


def run_noise(run_dir, common, thevenin):
    deck = NOISE_DECK.format(
        common=common, root=ROOT, frequency=F_NOISE, second_frequency=2 * F_RF,
        references=LNA_REFERENCES, **thevenin
    )
    plots = {"op_plot": "op", "ac_plot": "ac", "cm_plot": "ac", "noise_plot": "noise"}
    log = simulate(run_dir, "noise", deck, plots)
    if "Transient op started" in log:
        raise BenchError("noise: the operating point needed ngspice's transient fallback (noise.log)")

    switch_ma = echoed(log, "switch_ma", "noise") * 1e3
    if not 0.1 < switch_ma < 5:
        raise BenchError(f"noise: the held switch carries {switch_ma:.3f} mA")
    onoise = echoed(log, "onoise", "noise")
    ac = read_complex(run_dir / "noise_ac.txt", ("vin", "out"))
    through = abs(complex(ac["out"][0])) / abs(complex(ac["vin"][0]))

    # EMF to mixer inputs: differential at the RF from 1 V, common mode at twice it from 0.5 V
    common_mode = read_complex(run_dir / "noise_cm.txt", ("vincm",))
    transfer = {"rf": complex(ac["vin"][0]), "cm": complex(common_mode["vincm"][0]) / 0.5}
    return (onoise / through) ** 2, transfer


def chain_deck(common, vemf, output):
    """The chain bench's own deck at another source EMF, its includes taken from this run."""
    lines = (ROOT / "benches" / "chain.sp").read_text().splitlines()
    includes = [index for index, line in enumerate(lines) if line.lower().startswith(".include")]
    emf = [index for index, line in enumerate(lines) if re.match(r"\.param\s+vemf\s*=", line, re.I)]
    writes = [index for index, line in enumerate(lines) if line.split()[:2] == ["wrdata", "if.txt"]]
    if not includes or len(emf) != 1 or len(writes) != 1:
        raise BenchError("benches/chain.sp no longer has its includes, one vemf and one wrdata if.txt")
    lines[emf[0]] = f".param vemf={vemf:.6e}"
    lines[writes[0]] = lines[writes[0]].replace("if.txt", output, 1)
    head = common.rstrip("\n").splitlines() + [f".include {ROOT}/cells/purebandfront.spice"]
    body = [line for index, line in enumerate(lines) if index not in includes]
    return "\n".join(body[:1] + head + body[1:]) + "\n"


def run_chain(run_dir, common, vemf, label):
    """One chain transient: gains, stage split and the IF common mode of both outputs."""
    name = f"chain_{label}"
    log = simulate(run_dir, name, chain_deck(common, vemf, f"{name}.txt"), {})
    common_mode = re.findall(r"^if_cm_v = (\S+)", log, re.M)
    if len(common_mode) != 2:
        raise BenchError(f"{name}: if_cm_v printed {len(common_mode)} times, not twice ({name}.log)")
    record = read_record(run_dir / f"{name}.txt", ("emf", "ifi", "ifq", "rfo"))
    try:
        return measure(record), stage_split(record), max(float(value) for value in common_mode)
    except (ExtractionError, ValueError) as error:
        raise BenchError(f"{name}: {error}") from None


# Model

def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        fail(f"{missing} is not set")
    except ValueError:
        fail(f"SIGNOFF_TEMP is {os.environ['SIGNOFF_TEMP']!r}")

    try:
        figures = build(header, netlist_path, run_dir, temperature)
    except (BenchError, ExtractionError, model.ModelError, OSError) as error:
        fail(str(error))
    for name, value in figures:
        if not math.isfinite(value):
            fail(f"{name} is {value}")
    print("\n".join(f"{name} = {value:.4f}" for name, value in figures))


def build(header, netlist_path, run_dir, temperature):
    netlist = Path(netlist_path).read_text()
    for stale in run_dir.glob("*.txt"):
        stale.unlink()
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    common = COMMON.format(header=header, netlist=netlist_path, root=ROOT)

    # LNA
    lna = run_lna(run_dir, common, netlist)
    lna_parameters = lna["parameters"]
    model_lna_gain = model.lna_gain(lna_parameters)
    thevenin = thevenin_elements(lna["z_lna_side"])
    z_ratio = abs(2 * lna["z_lna_side"] / lna["z_load"])

    # noise, and the source's transfers to the mixer inputs
    mixer_noise, transfer = run_noise(run_dir, common, thevenin)

    # mixers and LO core
    probe = probe_mixer(netlist)
    small, *large = [
        run_mixer(run_dir, common, probe, thevenin, z_ratio, transfer, lna, level, label)
        for level, label in zip(
            (MIXER_SMALL_V, *MIXER_LARGE_V),
            ["small", *[f"large{index}" for index in range(len(MIXER_LARGE_V))]],
        )
    ]
    mixers = {path: mixer_parameters(small, path) for path in ("i", "q")}
    conversion = {path: model.mixer_gain(mixers[path]) for path in mixers}

    # I/Q error from the LO core's quadrature, read on the mixers' outputs
    iq_run = iq_errors(small["if"]["ifi"], small["if"]["ifq"])
    if iq_run.sideband != 1:
        raise BenchError("the small mixer run's Q output does not lead its I output")
    iq = model.iq_error(conversion["i"], conversion["q"], iq_run.phase_error_deg)

    # compression, each stage fitted on its own levels
    try:
        lna_stage, lna_fit_db = model.fit_stage(*lna["levels"])
    except model.ModelError as error:
        raise BenchError(f"LNA: {error}")
    mixer_stages, compression, fit_errors = {}, {}, {"lna": lna_fit_db}
    runs = [small, *large]
    mixer_inputs = [abs(run["rf"]["vin"]) for run in runs]
    for path in ("i", "q"):
        outputs = [abs(run["if"][f"if{path}"]) for run in runs]
        try:
            mixer_stages[path], fit_errors[f"mixer_{path}"] = model.fit_stage(
                mixer_inputs, outputs, order=MIXER_ORDER)
        except model.ModelError as error:
            raise BenchError(f"{path} mixer: {error}")
        amplitude = model.input_compression([lna_stage, mixer_stages[path]], max(lna["levels"][0]))
        if lna_stage(amplitude) > max(mixer_inputs):
            raise BenchError(
                f"the {path} path compresses beyond the largest mixer level "
                f"({lna_stage(amplitude):.3f} V against {max(mixer_inputs):.3f} V)"
            )
        compression[path] = model.available_power_dbm(amplitude)
    _, ip1db = model.lowest(compression)

    # noise, Friis with the quads held in one state for the mixer's own noise
    kelvin = temperature + 273.15
    if_noise = 4 * model.BOLTZMANN * kelvin * 2 * model.if_load(mixers["i"]).real
    noise_factor = model.dsb_noise_factor(
        lna["nf_db"], model_lna_gain / 2, mixer_noise, if_noise, conversion["i"]
    )

    # IF common mode against the input, and where it leaves the project's range
    common_mode = model.level_curve(mixer_inputs, [run["dc"]["vifdc"] for run in runs])
    top = max(lna["levels"][0])
    while lna_stage(top) > max(mixer_inputs):
        top *= 0.99
    leaves = [
        model.level_crossing(lna_stage, common_mode, bound, top) for bound in IF_COMMON_MODE_V
    ]
    leaves = [amplitude for amplitude in leaves if amplitude is not None]
    if not leaves:
        raise BenchError(f"the IF common mode stays within {IF_COMMON_MODE_V} V up to the largest mixer level")
    common_mode_limit = model.available_power_dbm(min(leaves))

    # the whole chain, small and near the model's own 1 dB point
    chain, split, chain_common_mode = run_chain(run_dir, common, CHAIN_VEMF, "small")
    model_db = {
        path: model.db20(model_lna_gain) + model.db20(conversion[path]) for path in ("i", "q")
    }
    chain_db = {"i": chain.gain_i_db, "q": chain.gain_q_db}
    _, gain_error = model.worst_gain_error(model_db, chain_db)

    large_half_emf = 10 ** (ip1db / 20) * math.sqrt(2e-3 * model.R_SOURCE)
    chain_large, split_large, large_common_mode = run_chain(
        run_dir, common, 2 * large_half_emf, "large"
    )
    model_drop = {
        path: model.gain_drop_db([lna_stage, mixer_stages[path]], large_half_emf) for path in ("i", "q")
    }
    chain_drop = {
        "i": chain.gain_i_db - chain_large.gain_i_db, "q": chain.gain_q_db - chain_large.gain_q_db
    }
    _, compression_error = model.worst_gain_error(model_drop, chain_drop)

    figures = [
        ("gain_error_db", gain_error),
        ("ip1db_dbm", ip1db),
        ("compression_error_db", compression_error),
        ("compression_input_dbm", model.available_power_dbm(large_half_emf)),
        ("model_drop_i_db", model_drop["i"]),
        ("model_drop_q_db", model_drop["q"]),
        ("chain_drop_i_db", chain_drop["i"]),
        ("chain_drop_q_db", chain_drop["q"]),
        ("model_lna_drop_db", model.gain_drop_db([lna_stage], large_half_emf)),
        ("chain_lna_drop_db", split.lna_gain_db - split_large.lna_gain_db),
        ("chain_gain_large_i_db", chain_large.gain_i_db),
        ("chain_if_cm_v", chain_common_mode),
        ("chain_if_cm_large_v", large_common_mode),
        ("model_if_cm_large_v", float(common_mode(lna_stage(large_half_emf)))),
        ("if_cm_limit_dbm", common_mode_limit),
        ("mixer_second_error", max(run["second_error"] for run in runs)),
        ("dsb_nf_db", 10 * math.log10(noise_factor)),
        ("model_gain_i_db", model_db["i"]),
        ("model_gain_q_db", model_db["q"]),
        ("chain_gain_i_db", chain_db["i"]),
        ("chain_gain_q_db", chain_db["q"]),
        ("model_lna_gain_db", model.db20(model_lna_gain)),
        ("lna_gain_db", model.db20(lna["gain"])),
        ("chain_lna_gain_db", split.lna_gain_db),
        ("model_mixer_gain_i_db", model.db20(conversion["i"])),
        ("model_mixer_gain_q_db", model.db20(conversion["q"])),
        ("mixer_gain_i_db", model.db20(abs(small["if"]["ifi"]) / abs(small["rf"]["vin"]))),
        ("chain_mixer_gain_i_db", split.mixer_gain_db),
        ("iq_gain_error_db", iq.gain_error_db),
        ("phase_error_deg", iq.phase_error_deg),
        ("irr_db", iq.irr_db),
        ("chain_irr_db", chain.irr_db),
        ("ip1db_i_dbm", compression["i"]),
        ("ip1db_q_dbm", compression["q"]),
        ("lna_nf_db", lna["nf_db"]),
        ("mixer_noise_nv", math.sqrt(mixer_noise) * 1e9),
        ("gm_lna_ms", lna_parameters.gm_lna_ms),
        ("c_in_ff", lna_parameters.c_in_ff),
        ("r_in_ohm", lna_parameters.r_in_ohm),
        ("match_efficiency", lna_parameters.match_efficiency),
        ("s11_db", lna_parameters.s11_db),
        ("cascode_share", lna_parameters.cascode_share),
        ("gm_lna_eff_ms", model.lna_gm(lna_parameters) * 1e3),
        ("l_load_nh", lna_parameters.l_load_nh),
        ("r_par_ohm", lna_parameters.r_par_ohm),
        ("r_ser_ohm", lna_parameters.r_ser_ohm),
        ("c_load_pf", lna_parameters.c_load_pf),
        ("z_load_ohm", abs(model.lna_load(lna_parameters))),
        ("load_fit_rms", lna["load_fit_rms"]),
        ("r_lna_out_ohm", abs(lna["z_lna_side"])),
        ("lna_g1", lna_stage.g1),
        ("lna_g3_per_v2", lna_stage.g3),
        ("lna_g5_per_v4", lna_stage.g5),
    ]
    for path in ("i", "q"):
        parameters = mixers[path]
        figures += [
            (f"gm_mix_{path}_ms", parameters.gm_mix_ms),
            (f"coupling_{path}", parameters.coupling),
            (f"eta_{path}", parameters.eta),
            (f"commutation_{path}", parameters.commutation),
            (f"rl_{path}_ohm", parameters.rl_ohm),
            (f"c_if_{path}_pf", parameters.c_if_pf),
            (f"f_if_pole_{path}_mhz", model.if_pole(parameters) / 1e6),
            (f"mixer_g1_{path}", mixer_stages[path].g1),
            (f"mixer_g3_{path}_per_v2", mixer_stages[path].g3),
            (f"mixer_g5_{path}_per_v4", mixer_stages[path].g5),
            (f"mixer_g7_{path}_per_v6", mixer_stages[path].g7),
        ]
    figures.append(("compression_top_v", max(lna["levels"][0])))
    figures += [(f"{stage}_fit_error_db", error) for stage, error in fit_errors.items()]
    figures.append(("fit_error_max_db", max(fit_errors.values())))
    return figures


if __name__ == "__main__":
    main()
