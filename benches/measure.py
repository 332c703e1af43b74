"""Loop figures from transient waveforms: edges, phase error, cycle count, pump sign, spur and power."""

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of time/value pairs into {name: array}, with 'time' from the first pair."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: unreadable waveform file: {error}") from None
    if data.shape[1] != 2 * len(columns) or data.shape[0] < 2:
        raise MeasureError(f"{path}: expected {2 * len(columns)} columns and rows of data, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: waveform holds nan or inf")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {"time": time} | {name: data[:, 2 * index + 1] for index, name in enumerate(columns)}


def crossings(time, value, level, rising=True):
    """Times where value crosses level, linearly interpolated; rising or falling."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two or more points")
    above = value >= level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def phase_errors(ref_edges, fb_edges):
    """For each REF edge, the nearest FB edge's time minus the REF edge's (positive: FB lags)."""
    ref_edges, fb_edges = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no REF or no FB edges")
    nearest = np.abs(fb_edges[None, :] - ref_edges[:, None]).argmin(axis=1)
    return fb_edges[nearest] - ref_edges


def lock_pe(ref_edges, fb_edges, cycles):
    """Largest |REF - FB| edge time over the last `cycles` REF edges."""
    if len(ref_edges) < cycles:
        raise MeasureError(f"only {len(ref_edges)} REF edges, {cycles} needed")
    return float(np.max(np.abs(phase_errors(ref_edges[-cycles:], fb_edges))))


def cycle_counts(ref_edges, osc_edges):
    """Oscillator cycles in each REF cycle, from the oscillator phase interpolated at the REF edges."""
    ref_edges, osc_edges = np.asarray(ref_edges, float), np.asarray(osc_edges, float)
    if osc_edges.size < 2 or ref_edges[0] < osc_edges[0] or ref_edges[-1] > osc_edges[-1]:
        raise MeasureError("the oscillator edges do not span the REF cycles")
    phase = np.interp(ref_edges, osc_edges, np.arange(osc_edges.size, dtype=float))
    return np.diff(phase)


def count_error(ref_edges, osc_edges, ratio):
    """Largest |whole oscillator cycles in a REF cycle - ratio|."""
    counts = np.rint(cycle_counts(ref_edges, osc_edges))
    return int(np.max(np.abs(counts - ratio)))


def sign_errors(errors, charges, resolution):
    """Cycles whose net pump charge opposes the phase error. FB lagging (positive error) needs positive charge.
    A cycle whose error is within the resolution has no sign and counts neither way."""
    errors, charges = np.asarray(errors, float), np.asarray(charges, float)
    if errors.shape != charges.shape or errors.size == 0:
        raise MeasureError("phase errors and charges must be equal, non-empty arrays")
    signed = np.abs(errors) > resolution
    return int(np.sum(signed & (np.sign(errors) != np.sign(charges))))


def spur_dbc(time, value, start, fref, ratio, cycles):
    """Reference spur of a waveform, from a Hann-windowed FFT over `cycles` whole REF cycles from `start`:
    the larger sideband at (ratio +- 1) * fref against the carrier at ratio * fref."""
    span = cycles / fref
    if start < time[0] or start + span > time[-1] + 1e-15:
        raise MeasureError("the spur window lies outside the waveform")
    points = int(cycles * ratio * 64)
    grid = start + np.arange(points) * span / points
    sample = np.interp(grid, time, value)
    sample = sample - sample.mean()
    spectrum = np.abs(np.fft.rfft(sample * np.hanning(points)))
    carrier = spectrum[cycles * ratio]
    if carrier <= 0:
        raise MeasureError("no carrier in the spur window")
    side = max(spectrum[cycles * (ratio - 1)], spectrum[cycles * (ratio + 1)])
    return float(20 * np.log10(max(side, 1e-300) / carrier))


def mean_power(time, current, vdd, start, stop):
    """Mean supply power from the supply's branch current (ngspice: negative when it delivers)."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("power window outside the waveform")
    grid = np.linspace(start, stop, 20001)
    return float(-vdd * np.trapezoid(np.interp(grid, time, current), grid) / (stop - start))


def net_charge(time, vctrl, vnode, c2, c1, windows):
    """Net pump charge into the filter in each window, from the voltages across its capacitors
    (both return to VDD, which is held constant): C2 * dVctrl + C1 * dV(R1-C1 node)."""
    result = []
    for start, stop in windows:
        if start < time[0] or stop > time[-1]:
            raise MeasureError("charge window outside the waveform")
        v = np.interp([start, stop], time, vctrl)
        n = np.interp([start, stop], time, vnode)
        result.append(c2 * (v[1] - v[0]) + c1 * (n[1] - n[0]))
    return np.array(result)
