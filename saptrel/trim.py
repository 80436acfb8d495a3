# ------------------------------------------------------------------------------
# trim.py  Production trim of the cutoff
# ------------------------------------------------------------------------------
"""Binary search of the 5-bit code for a -3.01 dB ratio of the 8 kHz gain to the 1 kHz gain."""

import argparse
import sys
from pathlib import Path

from . import circuit, tones
from .ngspice import Session, SimulationError

TARGET_DB = -3.01
PASSBAND_DB = (-3.0, 3.0)
TONES = (1e3, 8e3)
TONE_AMPLITUDE = 0.05
SETTLE = 1e-3
WINDOW = 2e-3


class TrimError(RuntimeError):
    pass


class Record:
    """Checks each measurement against what was asked before the search may use it."""

    def __init__(self, out=sys.stdout):
        self.plots, self.out = [], out

    def accept(self, asked, found, gains, plot, passband=PASSBAND_DB):
        if found != asked:
            raise TrimError(f"asked for code {asked}, the simulation ran code {found}")
        if not plot or plot in self.plots:
            raise TrimError(f"code {asked}: plot '{plot}' is not a new one, so its gains are not this code's")
        low, high = passband
        if not low <= gains[0] <= high:
            raise TrimError(f"code {asked}: passband gain {gains[0]:.2f} dB is outside {low:g} to {high:g} dB of design")
        self.plots.append(plot)
        ratio = gains[1] - gains[0]
        print(f"code {asked:2d}: gain 1k {gains[0]:8.3f} dB, gain 8k {gains[1]:8.3f} dB, ratio {ratio:7.3f} dB, plot {plot}",
              file=self.out, flush=True)
        return ratio


def search(measure, target=TARGET_DB, bits=5):
    """measure(code) gives the ratio in dB, which rises with the code. Returns the nearest code."""
    code = 0
    ratios = {}
    for bit in range(bits - 1, -1, -1):
        trial = code | (1 << bit)
        ratios[trial] = measure(trial)
        if ratios[trial] <= target:
            code = trial
    if code not in ratios:
        ratios[code] = measure(code)
    if code + 1 < (1 << bits) and ratios[code] < target:
        if code + 1 not in ratios:
            ratios[code + 1] = measure(code + 1)
        if abs(ratios[code + 1] - target) < abs(ratios[code] - target):
            code += 1

    # A part whose ratio does not rise with the code is faulty or unsettled,
    # and no code found on it can be trusted.
    measured = sorted(ratios.items())
    for (lower, low), (upper, high) in zip(measured, measured[1:]):
        if not high > low:
            raise TrimError(f"ratio does not rise with the code: {low:.3f} dB at code {lower}, "
                            f"{high:.3f} dB at code {upper}")
    return code


def transient_gains(session, folder, code, volts, record):
    """Two tones at once, fitted over whole periods of both."""
    circuit.set_code(session, code, volts)
    _, plot = session.command(f"tran 1u {SETTLE + WINDOW} 0 1u")
    data = Path(folder) / f"tones_{len(record.plots)}.dat"
    data.unlink(missing_ok=True)
    session.command(f"wrdata {data.name} v(vin) v(vout) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)")
    time, (vin, vout, *pins) = tones.read_wrdata(data, 7)
    found = circuit.decode([pin[-1] for pin in pins], volts)
    start, stop = SETTLE, SETTLE + WINDOW
    inputs = tones.amplitudes(time, vin, TONES, start, stop)
    outputs = tones.amplitudes(time, vout, TONES, start, stop)
    gains = [tones.gain_db(out, into) for out, into in zip(outputs, inputs)]
    return found, gains, plot


def trim(header, netlists, folder, volts=1.8, out=sys.stdout):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = circuit.deck(folder / "trim.sp", header, netlists,
                        stimulus=f"dc {circuit.VCM} sin({circuit.VCM} {TONE_AMPLITUDE} {TONES[0]:g})",
                        second=f"dc 0 sin(0 {TONE_AMPLITUDE} {TONES[1]:g})")
    record = Record(out)
    with Session(path, folder, "trim.log") as session:
        session.command("option temp=27")
        circuit.set_supply(session, volts)

        def measure(code):
            found, gains, plot = transient_gains(session, folder, code, volts, record)
            return record.accept(code, found, gains, plot)

        code = search(measure)
    print(f"trimmed code = {code}", file=out, flush=True)
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", type=Path, help="model header (default: the kit's typical models)")
    parser.add_argument("--netlist", type=Path, action="append", help="netlists to include, in order")
    parser.add_argument("--out", type=Path, default=Path("build/trim"))
    parser.add_argument("--process", default="tt")
    args = parser.parse_args(argv)
    header = args.header or circuit.kit_header(args.process)
    netlists = args.netlist or [circuit.ROOT / "spice/saptrel.spice"]
    try:
        trim(header, netlists, args.out)
    except (SimulationError, TrimError, tones.ToneError, ValueError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
