# ------------------------------------------------------------------------------
# model.py  Verilog-A model parameters from block benches
# ------------------------------------------------------------------------------
"""Extract the model's parameters at one corner, and run the model and the transistors side by side."""

import math
import subprocess
from pathlib import Path

import numpy as np

from . import circuit
from .ngspice import Session, SimulationError, need, values

SOURCE = circuit.ROOT / "model/saptrel.va"
CODES = (0, 16, 31)
REFERENCE_CODE = 16
LOOP_UNIT = "sky130_fd_pr__nfet_01v8 w=150 l=3 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58"
CURVE_SPAN = 0.95
PARAMETERS = ("io_code0", "io_bit0", "io_bit1", "io_bit2", "io_bit3", "io_bit4", "nut", "nut_log", "io_ref",
              "cx", "cx_log", "co", "co_log", "idc_io", "gm", "curve2", "curve3", "curve4", "curve5", "f_gm", "f_gm_exp", "rf", "cf")


def compile_model(folder):
    """OpenVAF's OSDI library of the model, built in the run folder."""
    target = Path(folder) / "saptrel.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode or not target.exists():
        raise SimulationError(f"openvaf failed on {SOURCE.name}: {(result.stdout + result.stderr).strip()[-400:]}")
    return target


# ==============================================================================
# Block benches
# ==============================================================================

BLOCKS = {
    # reference, DAC with its legs held near the levels of the macro, and the output amplifier fed by a unit AC
    # sink at inn into its 5 pF load
    "dac": ["xptat  vdd   0     iref  ibtia saptrel_ptat",
            "xdac   vdd   0     iref  t4 t3 t2 t1 t0 o1 o2 o3 o4 o5 o6 o7 o8 op saptrel_trimdac",
            *[f"vt{bit}    t{bit}    0     0" for bit in range(5)],
            *[f"vo{leg}    o{leg}    0     0.4" for leg in range(1, 9)],
            "vop    op    0     0.5",
            "itia   tinn  0     dc 0 ac 1",
            "xtia   vdd   0     tinn vcm ibtia tout tout saptrel_tia",
            "ctl    tout  0     5p"],

    # one loop device, diode connected as in the loops
    "device": ["idev   0     ddev  300n",
               f"xdev   ddev  ddev  0     0     {LOOP_UNIT}"],

    # transconductor, its output held at the core's input level
    "gm": ["ibg    vdd   gbias 300n",
           "vgin   gin   0     dc 0.9 ac 1",
           "vgi    giin  0     0.4",
           "vgd    gidc  0     0.9",
           "xgm    vdd   0     gin vcm gbias giin gidc gya gya gyb gyb gyc gyc saptrel_gm"],

    # core on ideal bias legs, with a unit AC input current and its output held at vcm
    "core": ["ibx    cx    0     900n",
             "ibo    co    0     600n",
             "ibi    cin   0     600n",
             "ibb    cb    0     300n",
             "icin   vdd   cin   dc 300n ac 1",
             "vcout  cout  0     0.9",
             "xcore  vdd   0     cin cx co cb cout cdn cdn saptrel_core"],
}


def block_session(kind, header, netlists, folder):
    """One block alone in its own deck and ngspice session."""
    lines = [f"* saptrel model bench: {kind}"]
    lines.append(f'.include "{header}"' if isinstance(header, Path) else header)
    lines += [f'.include "{Path(netlist).resolve()}"' for netlist in netlists]
    lines += ["vsup   vdd   0     {vdd}", "vcm    vcm   0     0.9", *BLOCKS[kind], ".end"]
    deck = Path(folder) / f"model_{kind}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return Session(deck, folder, f"model_{kind}.log")


def printed(session, expressions):
    """Values of ngspice expressions in the current plot."""
    names = [f"model_value{index}" for index in range(len(expressions))]
    for name, expression in zip(names, expressions):
        session.command(f"let {name} = {expression}")
    output, _ = session.command("print " + " ".join(names))
    return need(values(output), *names)


def set_code(session, code, vdd):
    for bit in range(5):
        session.command(f"alter vt{bit} dc={vdd * ((code >> bit) & 1):g}")


def dac_currents(session, vdd):
    """Io of one output leg at code 0, at each bit alone, and at every code the model is compared at."""
    currents = {}
    for code in sorted({0, 1, 2, 4, 8, 16, *CODES}):
        set_code(session, code, vdd)
        session.command("op")
        (currents[code],) = printed(session, ["-i(vo1)"])
    if currents[0] <= 0:
        raise SimulationError(f"the DAC gives {currents[0]:.3g} A at code 0")
    return currents


def loop_slope(session, current, step=0.02):
    """nU_T as the local slope dVgs / d ln I of one loop unit at its own current."""
    levels = []
    for factor in (1 - step, 1 + step):
        session.command(f"alter idev dc={current * factor:.6g}")
        session.command("op")
        levels += printed(session, ["v(ddev)"])
    return (levels[1] - levels[0]) / math.log((1 + step) / (1 - step))


def transfer_curve(session, io):
    """Iin,dc, the slope at vcm and the curvature of the transconductor, in u = gm (vin - vcm) / Iin,dc."""
    session.command(f"alter ibg dc={io:.6g}")
    session.command("dc vgin 0.4 1.4 0.005")
    output, _ = session.command("print i(vgi)")
    rows = [line.split() for line in output.split("\n")]
    table = np.array([[float(row[1]), float(row[2])] for row in rows if len(row) == 3 and row[0].isdigit()])
    if len(table) < 100:
        raise SimulationError(f"the transconductor sweep printed {len(table)} points")
    offset = table[:, 0] - 0.9
    current = table[:, 1]
    centre = np.argmin(abs(offset))
    idc = current[centre]
    slope = np.polyfit(offset[abs(offset) < 0.011], current[abs(offset) < 0.011], 1)[0]
    if idc <= 0 or not slope:
        raise SimulationError(f"no transconductor at Io = {io:.3g} A: Iin,dc {idc:.3g} A, slope {slope:.3g} S")
    u = slope * offset / idc
    inside = abs(u) <= CURVE_SPAN
    ratio = current[inside] / idc - 1 - u[inside]
    powers = np.column_stack([u[inside] ** power for power in range(2, 6)])
    curve, *_ = np.linalg.lstsq(powers, ratio, rcond=None)
    return idc, slope, curve


def core_response(session, io, idc):
    """The core's two time constants from its response at its own cutoff, where
    1/H - 1 = 2 s tau_x + 2 s^2 tau_x tau_o with tau = C nU_T / Io."""
    for name, value in (("ibx", 3 * io), ("ibo", 2 * io), ("ibi", 2 * io), ("ibb", io), ("icin", idc)):
        session.command(f"alter {name} dc={value:.6g}")
    session.command("ac dec 100 100 100k")
    session.command("let core = i(vcout)/i(vcout)[0]")
    session.command("let core_db = db(core)")
    output, _ = session.command("meas ac core_fc when core_db=-3.0103 fall=1")
    (core_fc,) = need(values(output), "core_fc")
    session.command("let core_re = real(core)")
    session.command("let core_im = imag(core)")
    found = []
    for name in ("core_re", "core_im"):
        output, _ = session.command(f"meas ac at_{name} find {name} at={core_fc:.6g}")
        found += need(values(output), f"at_{name}")
    omega = 2 * math.pi * core_fc
    z = 1 / complex(*found) - 1
    tau_x = z.imag / (2 * omega)
    tau_o = -z.real / (2 * omega ** 2 * tau_x)
    if tau_x <= 0 or tau_o <= 0:
        raise SimulationError(f"core at Io = {io:.3g} A: tau_x {tau_x:.3g} s, tau_o {tau_o:.3g} s")
    return core_fc, tau_x, tau_o


def transconductor_pole(session, io):
    """Pole of the transconductor's output current, from its phase at 8 kHz."""
    session.command(f"alter ibg dc={io:.6g}")
    session.command("ac dec 20 10 10k")
    session.command("let gm_phase = 180/pi*cph(i(vgi)/i(vgi)[0])")
    output, _ = session.command("meas ac gm_phase8k find gm_phase at=8k")
    (phase,) = need(values(output), "gm_phase8k")
    if phase >= 0:
        raise SimulationError(f"transconductor at Io = {io:.3g} A leads by {phase:.3g} degrees at 8 kHz")
    return 8e3 / math.tan(math.radians(-phase))


def amplifier(session):
    """Transimpedance of the output amplifier at 100 Hz and its -3 dB pole."""
    session.command("ac dec 100 100 1meg")
    (rf,) = printed(session, ["real(v(tout)[0])"])
    session.command("let tia_db = db(v(tout)/v(tout)[0])")
    output, _ = session.command("meas ac tia_pole when tia_db=-3.0103 fall=1")
    (pole,) = need(values(output), "tia_pole")
    return rf, pole


def extract(header, netlists, folder, vdd, log=None):
    """Model parameters at the corner of header, from the block benches."""
    with block_session("dac", header, netlists, folder) as session:
        currents = dac_currents(session, vdd)
        rf, tia_pole = amplifier(session)
    io = currents[REFERENCE_CODE]
    with block_session("device", header, netlists, folder) as session:
        slopes = {code: loop_slope(session, currents[code]) for code in CODES}
    with block_session("gm", header, netlists, folder) as session:
        idc, gm, curve = transfer_curve(session, io)
        poles = {code: transconductor_pole(session, currents[code]) for code in CODES}
    with block_session("core", header, netlists, folder) as session:
        core = {code: core_response(session, currents[code], idc * currents[code] / io) for code in CODES}

    # Each figure that moves with Io is taken at its reference value and given its change per neper of Io
    # between the ends of the range, so that code 16 is predicted, not fitted.
    span = math.log(currents[31] / currents[0])
    capacitance = {code: {name: core[code][index] * currents[code] / slopes[code] for index, name in ((1, "x"), (2, "o"))}
                   for code in CODES}
    parameters = {
        "io_code0": currents[0],
        **{f"io_bit{bit}": currents[1 << bit] - currents[0] for bit in range(5)},
        "io_ref": io,
        "nut": slopes[REFERENCE_CODE],
        "nut_log": (slopes[31] - slopes[0]) / span,
        "idc_io": idc / io,
        "gm": gm,
        **{f"curve{power}": value for power, value in zip(range(2, 6), curve)},
        "f_gm": poles[REFERENCE_CODE],
        "f_gm_exp": math.log(poles[31] / poles[0]) / span,
        "rf": rf,
        "cf": 1 / (2 * math.pi * abs(rf) * tia_pole),
    }
    for name in ("x", "o"):
        low, high = capacitance[0][name], capacitance[31][name]
        parameters[f"c{name}_log"] = (high - low) / span
        parameters[f"c{name}"] = low + parameters[f"c{name}_log"] * math.log(io / currents[0])
    if log:
        log.write("".join(f"{name:<10} {parameters[name]:.6g}\n" for name in PARAMETERS))
        for code in CODES:
            log.write(f"code {code:2d}: Io {currents[code]:.4g} A, nU_T {slopes[code] * 1e3:.3f} mV, core fc "
                      f"{core[code][0]:.1f} Hz, Cx {capacitance[code]['x'] * 1e12:.2f} pF, "
                      f"Co {capacitance[code]['o'] * 1e12:.2f} pF, transconductor pole {poles[code]:.0f} Hz\n")
    return parameters


# ==============================================================================
# Model runs
# ==============================================================================

def model_deck(path, osdi, parameters, vdd, code=16, stimulus="dc 0.9 ac 1"):
    """The macro's application bench with the model in place of the transistors."""
    card = " ".join(f"{name}={parameters[name]:.9g}" for name in PARAMETERS)
    lines = [
        "* saptrel model bench",
        ".control",
        f"pre_osdi {Path(osdi).resolve()}",
        ".endc",
        f".model saptrel_model saptrel {card}",
        f".param vdd={vdd:g}",
        "vsup   vdd  0    {vdd}",
        f"vcms   cms  0    {circuit.VCM}",
        "rcm    cms  vcm  1k",
        f"vins   ins  0    {stimulus}",
        "rin    ins  vin  1k",
    ]
    for bit, name in zip(range(4, -1, -1), circuit.BITS):
        lines += [f"v{name} s{name} 0 {{vdd*{(code >> bit) & 1}}}", f"r{name} s{name} {name} 1k"]
    lines += ["nmacro vdd  0    vin vcm trim4 trim3 trim2 trim1 trim0 vout clip saptrel_model",
              "cload  vout 0    5p", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def cutoffs(session, vdd, codes=CODES):
    """fc (kHz) of vout over vin at each code, from .ac of whatever the session's deck holds."""
    found = {}
    for code in codes:
        circuit.set_code(session, code, vdd)
        found[code] = circuit.cutoff_khz(session)
    return found


def model_cutoffs(folder, parameters, vdd, codes=CODES):
    osdi = compile_model(folder)
    deck = model_deck(Path(folder) / "model.sp", osdi, parameters, vdd)
    with Session(deck, folder, "model.log") as session:
        return cutoffs(session, vdd, codes)
