# ------------------------------------------------------------------------------
# tones.py  Tone amplitudes from sampled waveforms
# ------------------------------------------------------------------------------
"""Least-squares tone fits over whole periods, used by the trim and the benches."""

import math

import numpy as np


class ToneError(ValueError):
    pass


def read_wrdata(path, columns):
    """Time and the named columns of an ngspice wrdata file (pairs of time and value)."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ToneError(f"{path}: unreadable waveform ({error})") from None
    if table.shape[0] < 16 or table.shape[1] != 2 * columns:
        raise ToneError(f"{path}: expected {columns} traces of 16 points or more, found shape {table.shape}")
    return table[:, 0], [table[:, 2 * k + 1] for k in range(columns)]


def window(time, trace, start, stop):
    if not np.all(np.isfinite(trace)):
        raise ToneError("the waveform holds non-numbers")
    if time[0] > start + 1e-12 or time[-1] < stop - 1e-12:
        raise ToneError(f"the waveform spans {time[0]:g} to {time[-1]:g} s, not the window {start:g} to {stop:g} s")
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 16:
        raise ToneError("fewer than 16 points in the window")
    return time[keep], trace[keep]


def amplitudes(time, trace, frequencies, start, stop):
    """Amplitude of each tone (plus a DC term) by least squares over [start, stop]."""
    t, y = window(np.asarray(time, float), np.asarray(trace, float), start, stop)
    columns = [np.ones_like(t)]
    for frequency in frequencies:
        columns += [np.sin(2 * math.pi * frequency * t), np.cos(2 * math.pi * frequency * t)]
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
    return [math.hypot(coefficients[1 + 2 * k], coefficients[2 + 2 * k]) for k in range(len(frequencies))]


def thd_percent(time, trace, fundamental, start, stop, harmonics=9):
    """Total harmonic distortion from the 2nd to the (harmonics+1)th harmonic."""
    found = amplitudes(time, trace, [fundamental * k for k in range(1, harmonics + 2)], start, stop)
    if found[0] <= 0:
        raise ToneError("no fundamental")
    return 100 * math.sqrt(sum(value * value for value in found[1:])) / found[0]


def gain_db(out_amplitude, in_amplitude):
    if in_amplitude <= 0 or out_amplitude <= 0:
        raise ToneError(f"a tone is missing (in {in_amplitude:g}, out {out_amplitude:g})")
    return 20 * math.log10(out_amplitude / in_amplitude)
