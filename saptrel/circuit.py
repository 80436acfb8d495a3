# ------------------------------------------------------------------------------
# circuit.py  Whole-macro testbench text
# ------------------------------------------------------------------------------
"""The macro in its application: sources through 1 kOhm, 5 pF on vout."""

import os
from pathlib import Path

from .ngspice import need, values

ROOT = Path(__file__).resolve().parent.parent
VCM = 0.9
FULL_SCALE = 0.2
IIN_PROBE = "@m.xdut.xmacro.xgm.xmoutcascode_a.msky130_fd_pr__pfet_01v8[id]"
BITS = ("trim4", "trim3", "trim2", "trim1", "trim0")


def kit_header(process="tt", temp=27, vdd=1.8):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    return f".lib {library} {process}\n.temp {temp}\n.param vdd={vdd}\n"


def deck(path, header, netlists, stimulus="dc 0.9", second="dc 0", code=16, vsup="vdd"):
    """Write the bench deck. header is text or a file; netlists are included in order."""
    lines = ["* saptrel whole-macro bench"]
    lines.append(f'.include "{header}"' if isinstance(header, Path) else header)
    lines += [f'.include "{Path(netlist).resolve()}"' for netlist in netlists]
    lines += [
        f"vsup   vdd  0    {{{vsup}}}",
        f"vcms   cms  0    {VCM}",
        "rcm    cms  vcm  1k",
        f"vins   ins  0    {stimulus}",
        f"vins2  ins2 ins  {second}",
        "rin    ins2 vin  1k",
    ]
    for bit, name in zip(range(4, -1, -1), BITS):
        lines += [f"v{name} s{name} 0 {{{vsup}*{(code >> bit) & 1}}}", f"r{name} s{name} {name} 1k"]
    lines += ["xdut   vdd  0    vin vcm trim4 trim3 trim2 trim1 trim0 vout saptrel",
              "cload  vout 0    5p", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def set_code(session, code, volts):
    for bit, name in zip(range(4, -1, -1), BITS):
        session.command(f"alter v{name} dc={volts * ((code >> bit) & 1)}")


def set_supply(session, volts):
    session.command(f"alter vsup dc={volts}")


def decode(levels, volts):
    """Trim code read back from the pin voltages, MSB first."""
    code = 0
    for level in levels:
        if not (level < 0.2 * volts or level > 0.8 * volts):
            raise ValueError(f"trim pin at {level:.3f} V is neither low nor high")
        code = 2 * code + (level > volts / 2)
    return code


def cutoff_khz(session):
    """fc of vout over vin by .ac: the -3.01 dB point below the gain at 100 Hz."""
    session.command("ac dec 100 100 40k")
    session.command("let gain_db = vdb(vout) - vdb(vin)")
    output, _ = session.command("meas ac g0 find gain_db at=100")
    reference = need(values(output), "g0")[0]
    output, _ = session.command(f"meas ac fc when gain_db={reference - 3.0103:.6f}")
    return need(values(output), "fc")[0] / 1e3
