import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def _series(name, values, minimum=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} points, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def _increasing(name, values, minimum=2):
    array = _series(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return array


def _pair(time, value):
    time = _increasing("time", time)
    value = _series("value", value)
    if value.size != time.size:
        raise MeasureError(f"time has {time.size} points but value has {value.size}")
    return time, value


# WAVEFORM FILES

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Names match the header case-insensitively. The result maps each requested name,
    and "time", to a float array.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = lines[0].split()
    if not header or header[0].lower() != "time":
        raise MeasureError(f"{path}: header does not start with time: {lines[0][:60]!r}")
    index = {name.lower(): column for column, name in enumerate(header)}
    columns = {}
    for name in ["time", *names]:
        if name.lower() not in index:
            raise MeasureError(f"{path}: no column {name!r} in header {header}")
        columns[name] = index[name.lower()]

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line[:60]!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise MeasureError(f"{path}: time goes backwards")
    # XSPICE event iterations repeat a time point; the last row of each repeat is the settled one
    data = data[np.append(steps > 0, True)]
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than 2 distinct time points")
    return {name: data[:, column].copy() for name, column in columns.items()}


# EDGES

def crossings(time, value, level, edge):
    """Times (s) at which value crosses level in the given direction, interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    time, value = _pair(time, value)
    above = value >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def counts_per_cycle(ref_edges, edges):
    """Number of edges in each reference cycle [ref_k, ref_k+1)."""
    ref_edges = _increasing("ref_edges", ref_edges)
    edges = np.sort(np.asarray(edges, dtype=float))
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError("edges must be a one-dimensional array of finite times")
    position = np.searchsorted(edges, ref_edges, side="left")
    return np.diff(position)


def mean_frequency(edges, start, stop):
    """Mean frequency (Hz) of a clock from its rising-edge times over [start, stop] (s).

    The phase between edges is interpolated, so a window of whole reference cycles gives the
    exact mean of a frequency that the reference modulates.
    """
    edges = _increasing("edges", edges)
    if not stop > start:
        raise MeasureError(f"empty window: start {start:.6e} s, stop {stop:.6e} s")
    if start < edges[0] or stop > edges[-1]:
        raise MeasureError(
            f"window {start:.6e} to {stop:.6e} s is outside the edges "
            f"({edges[0]:.6e} to {edges[-1]:.6e} s)")
    count = np.arange(edges.size, dtype=float)
    return float((np.interp(stop, edges, count) - np.interp(start, edges, count))
                 / (stop - start))


def timing_error(edges, ref_edges):
    """Signed timing error (s, positive is late) of the edge that belongs to each reference edge.

    The edge taken for reference edge r is the first one at or after r minus half the mean
    edge spacing.
    """
    edges = _increasing("edges", edges)
    ref_edges = _increasing("ref_edges", ref_edges, minimum=1)
    half = 0.5 * float(np.mean(np.diff(edges)))
    position = np.searchsorted(edges, ref_edges - half, side="left")
    missing = np.flatnonzero(position >= edges.size)
    if missing.size:
        raise MeasureError(
            f"no edge for reference edge at {ref_edges[missing[0]]:.6e} s "
            f"({missing.size} of {ref_edges.size} reference edges have none)")
    return edges[position] - ref_edges


# SPECTRUM

NYQUIST_REACH = 0.01  # share of half the clock's rate read as its Nyquist point


def spur_lines(edge_times, fref, harmonics):
    """Sidebands (dBc) of a clock at k*fref for k = 1 to harmonics, from its rising-edge times.

    The edges are fitted to an ideal grid, and the timing error is taken at each k*fref over a
    whole number of reference cycles.
    """
    edges = _increasing("edge_times", edge_times, minimum=3)
    if not (fref > 0 and math.isfinite(fref)):
        raise MeasureError(f"fref must be a positive frequency, got {fref!r}")
    if isinstance(harmonics, bool) or not isinstance(harmonics, int) or harmonics < 1:
        raise MeasureError(f"harmonics must be a positive whole number, got {harmonics!r}")
    tref = 1.0 / fref
    rough_period = float(np.mean(np.diff(edges)))
    cycles = math.floor((edges[-1] - edges[0] + 0.5 * rough_period) / tref)
    if cycles < 2:
        raise MeasureError(
            f"edges span {(edges[-1] - edges[0]) * fref:.2f} reference cycles, at least 2 needed")
    window = edges[edges < edges[0] + cycles * tref - 0.5 * rough_period]

    k = np.arange(window.size, dtype=float)
    period, start = np.polyfit(k, window, 1)
    ideal = start + k * period
    error = window - ideal
    lines = []
    for harmonic in range(1, harmonics + 1):
        # One sample an edge puts the Nyquist point at half the output rate. A line there is
        # real, so its sum holds the whole amplitude and is not doubled. A clock that lost or
        # gained an edge in the record still has its line there read, so that the run's lock
        # figures can be printed.
        beyond = 2.0 * harmonic * fref * period - 1.0
        if beyond > NYQUIST_REACH:
            raise MeasureError(
                f"{harmonic} x fref lies above half the clock's rate of {1e-9 / period:.4g} GHz")
        share = 1.0 if abs(beyond) <= NYQUIST_REACH else 2.0
        rotation = np.exp(-2j * np.pi * harmonic * fref * (ideal - ideal[0]))
        amplitude = share / window.size * abs(np.sum(error * rotation))
        phase = 2.0 * np.pi / period * amplitude
        lines.append(20.0 * math.log10(phase / 2.0) if phase > 0 else -math.inf)
    return lines


def spur_dbc(edge_times, fref, harmonics):
    """Largest sideband (dBc) of a clock at k*fref for k = 1 to harmonics."""
    return max(spur_lines(edge_times, fref, harmonics))


def period_spread(edges, ref_edges, ratio):
    """Largest less smallest mean clock period (s) over the positions of a reference cycle.

    Position 0 is the first clock edge after each reference edge, and each cycle of ref_edges
    must hold exactly ratio clock edges counted that way.
    """
    edges = _increasing("edges", edges)
    ref_edges = _increasing("ref_edges", ref_edges, minimum=3)
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 2:
        raise MeasureError(f"ratio must be a whole number of at least 2, got {ratio!r}")
    first = np.searchsorted(edges, ref_edges, side="right")
    if first[-1] >= edges.size:
        raise MeasureError("no clock edge after the last reference edge")
    counts = np.diff(first)
    if np.any(counts != ratio):
        raise MeasureError(f"clock edges per reference cycle: {counts.tolist()}, {ratio} needed")
    means = position_periods(edges, ref_edges[:-1], ratio)
    return float(means.max() - means.min())


def position_periods(edges, ref_edges, positions, least=1, skip=0):
    """Mean clock period (s) at each of positions positions of a reference cycle.

    Position 0 is the first clock edge after each reference edge. The first skip reference
    edges are left out, and a reference edge counts only if all its periods follow it.
    """
    edges = _increasing("edges", edges)
    ref_edges = _increasing("ref_edges", ref_edges, minimum=1)
    first = np.searchsorted(edges, ref_edges[skip:], side="right")
    first = first[first + positions < edges.size]
    if first.size < least:
        raise MeasureError(f"{first.size} reference cycles with {positions} clock periods, "
                           f"at least {least} needed")
    return np.diff(edges[first[:, None] + np.arange(positions + 1)], axis=1).mean(axis=0)


# AVERAGES

def time_average(time, value, t_start, t_stop):
    """Mean of a waveform over [t_start, t_stop] (s), trapezoidal between samples."""
    time, value = _pair(time, value)
    if not t_stop > t_start:
        raise MeasureError(f"empty window: t_start {t_start:.6e} s, t_stop {t_stop:.6e} s")
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasureError(
            f"window {t_start:.6e} to {t_stop:.6e} s is outside the data "
            f"({time[0]:.6e} to {time[-1]:.6e} s)")
    inside = (time > t_start) & (time < t_stop)
    t = np.concatenate(([t_start], time[inside], [t_stop]))
    v = np.concatenate(([np.interp(t_start, time, value)], value[inside],
                        [np.interp(t_stop, time, value)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t))) / (t_stop - t_start)


def average_power(time, current, vdd, t_start, t_stop):
    """Mean power (W) delivered by a supply over [t_start, t_stop] (s).

    The current is an ngspice source current (into the + terminal), so a supply that delivers
    power shows a negative current and gives a positive result.
    """
    return -vdd * time_average(time, current, t_start, t_stop)


def at_step(frequency, run_step, reference_step):
    """A ring frequency run at one maximum step, as a run at the reference step would give it.

    The trapezoidal rule slows an oscillation at angular frequency w by (w*h)^2/12 at step h.
    """
    def warp(h):
        return 1 + (2 * np.pi * frequency * h) ** 2 / 12

    return frequency * warp(run_step) / warp(reference_step)
