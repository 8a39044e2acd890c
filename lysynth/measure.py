"""Waveform measurements shared by the benches. Input that cannot be measured raises MeasureError."""

import numpy as np

from .spice import SimulationError, read_wrdata

WINDOW = 32
LOCK_TOLERANCE = 100e-12

# Settled end, judged on the phase error less the modulator's quantization phase: where the settling
# run starts in the sequence, a settled run in the model moves its last two 100-cycle means by at most
# 8 ps (the part of the wander that the loop follows), while a 300 ps tail of 2 us, which the lock
# figure alone reads as locked, moves them by 20 to 33 ps.
SETTLED_CYCLES = 100
SETTLED_AFTER = 2.5e-6
SETTLED_BOUND = 15e-12


class MeasureError(SimulationError):
    pass


def _samples(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasureError(f"time and signal differ in shape ({time.shape} against {signal.shape})")
    if time.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("waveform holds NaN or infinite samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not increase")
    return time, signal


def _edges(times, least=1, what="edges"):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1:
        raise MeasureError(f"{what} must be a flat list of times")
    if not np.all(np.isfinite(times)):
        raise MeasureError(f"{what} hold NaN or infinite times")
    if times.size < least:
        raise MeasureError(f"{times.size} {what}, at least {least} needed")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{what} are not in increasing order")
    return times


def crossings(time, signal, level, edge="rising"):
    """Times at which signal crosses level, linearly interpolated between samples."""
    time, signal = _samples(time, signal)
    above = signal >= level
    if edge == "rising":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "falling":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be rising or falling, not {edge!r}")
    before, after = signal[index], signal[index + 1]
    step = after - before
    fraction = np.where(step != 0, (level - before) / np.where(step != 0, step, 1), 0.0)
    return time[index] + fraction * (time[index + 1] - time[index])


def periods(edges, count, start=0.0):
    """The first count periods between edges at or after start."""
    edges = _edges(edges, what="edges")
    edges = edges[edges >= start]
    if count < 1 or edges.size < count + 1:
        raise MeasureError(f"{edges.size} edges after {start:g} s, {count + 1} needed for {count} periods")
    return np.diff(edges[:count + 1])


def frequency(edges, count, start=0.0):
    """Mean frequency over exactly count cycles from the first edge at or after start."""
    return count / float(np.sum(periods(edges, count, start)))


def phase_errors(ref_edges, div_edges):
    """Per-cycle phase error at the PFD, div minus ref in seconds (positive when div is late).

    Edges are paired in order, starting from the div edge nearest the first ref edge, as a
    tristate PFD pairs them, so a cycle slip shows as a step of one reference period.
    Returns the ref edge time of each pair and its error.
    """
    ref_edges = _edges(ref_edges, least=2, what="ref edges")
    div_edges = _edges(div_edges, least=2, what="div edges")
    first = int(np.argmin(np.abs(div_edges - ref_edges[0])))
    half = 0.5 * float(np.median(np.diff(ref_edges)))
    if abs(div_edges[first] - ref_edges[0]) > half:
        raise MeasureError("no div edge within half a reference period of the first ref edge")
    div_edges = div_edges[first:]
    count = min(ref_edges.size, div_edges.size)
    return ref_edges[:count], div_edges[:count] - ref_edges[:count]


def running_mean(times, errors, window=WINDOW):
    """Mean of each run of window consecutive errors, stamped with the time of its last cycle."""
    times = _edges(times, least=window, what="paired cycles")
    errors = np.asarray(errors, dtype=float)
    if errors.shape != times.shape:
        raise MeasureError(f"{errors.size} errors against {times.size} cycle times")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("phase errors hold NaN or infinite values")
    sums = np.convolve(errors, np.ones(window), mode="valid")
    return times[window - 1:], sums / window


def lock(times, errors, window=WINDOW, tolerance=LOCK_TOLERANCE):
    """Lock time, hold time and final phase error, all in seconds.

    The final value is the mean of the last window of errors. The loop is locked from the
    stamp of the first window after which no window mean leaves the final value by more
    than tolerance. It holds from there to the stamp of the last window, the last cycle
    measured. At least two windows of cycles are needed.
    """
    stamps, means = running_mean(times, errors, window)
    if stamps.size < window + 1:
        raise MeasureError(f"{stamps.size + window - 1} paired cycles, at least {2 * window} needed")
    final = means[-1]
    outside = np.nonzero(np.abs(means - final) > tolerance)[0]
    first = outside[-1] + 1 if outside.size else 0
    return stamps[first], stamps[-1] - stamps[first], final


def _after_lock(times, corrected, locked, final, least):
    """Cycle times, and each corrected error's distance from final for the cycles after locked."""
    times = _edges(times, least=least, what="paired cycles")
    corrected = np.asarray(corrected, dtype=float)
    if corrected.shape != times.shape:
        raise MeasureError(f"{corrected.size} corrected errors against {times.size} cycle times")
    if not np.all(np.isfinite(corrected)):
        raise MeasureError("corrected errors hold NaN or infinite values")
    if not (np.isfinite(locked) and np.isfinite(final)):
        raise MeasureError(f"no hold from a lock at {locked!r} s and a final value of {final!r} s")
    if not times[0] <= locked <= times[-1]:
        raise MeasureError(f"lock at {locked:g} s lies outside the cycles ({times[0]:g} to {times[-1]:g} s)")
    after = int(np.searchsorted(times, locked, side="right"))
    return times[after:], np.abs(corrected[after:] - final)


def hold(times, corrected, locked, final, tolerance=LOCK_TOLERANCE, least=2 * WINDOW):
    """Hold time in seconds: from locked to the first cycle after it whose corrected error lies more
    than tolerance from final, or to the last cycle when none does.

    corrected is the phase error of each cycle less the modulator's quantization phase, and final
    is the run's final value of it (the loop bench takes the mean of its last window). At least
    least cycles are needed, and locked must be one of the cycle times or lie between them.
    """
    later, distance = _after_lock(times, corrected, locked, final, least)
    outside = np.nonzero(distance > tolerance)[0]
    end = later[outside[0]] if outside.size else float(np.asarray(times, dtype=float)[-1])
    return float(end - locked)


def hold_margin(times, corrected, locked, final, tolerance=LOCK_TOLERANCE, least=2 * WINDOW):
    """Tolerance less the largest distance of a cycle's corrected error from final after locked, in
    seconds; negative when a cycle leaves the tolerance."""
    _, distance = _after_lock(times, corrected, locked, final, least)
    if distance.size == 0:
        raise MeasureError(f"no cycle after the lock at {locked:g} s")
    return float(tolerance - np.max(distance))


def window_frequency(edges, start, stop):
    """Mean frequency of the edges from start to stop: whole periods over their span."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise MeasureError(f"{inside.size} edges from {start:g} to {stop:g} s, at least 3 needed")
    return (inside.size - 1) / (inside[-1] - inside[0])


def settled_end(times, errors, cycles=SETTLED_CYCLES, after=SETTLED_AFTER):
    """Means of the last two runs of cycles consecutive errors, both starting after the given time
    from the first cycle, and the later mean less the earlier."""
    times = _edges(times, least=2 * cycles, what="paired cycles")
    errors = np.asarray(errors, dtype=float)
    if errors.shape != times.shape:
        raise MeasureError(f"{errors.size} errors against {times.size} cycle times")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("phase errors hold NaN or infinite values")
    first = times.size - 2 * cycles
    # a nanosecond of slack, because the stamps are crossing times
    if times[first] - times[0] < after - 1e-9:
        raise MeasureError(f"the last {2 * cycles} cycles start {(times[first] - times[0]) * 1e6:.2f} us after the "
                           f"first, before {after * 1e6:.2f} us, so the run is too short to show a settled end")
    earlier = float(np.mean(errors[first:first + cycles]))
    later = float(np.mean(errors[first + cycles:]))
    return earlier, later, later - earlier


def average_power(time, current, voltage, start, stop):
    """Mean of voltage times current from start to stop, integrated by the trapezoid rule."""
    time, current = _samples(time, current)
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise MeasureError(f"empty power window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"power window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    charge = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))
    return voltage * charge / (stop - start)


def count_errors(vco_edges, div_edges, asked):
    """Divider cycles whose count of VCO edges differs from the ratio asked for it.

    Cycle k runs from div edge k (excluded) to div edge k + 1 (included), and asked[k] is
    the ratio the divider word held for that cycle, so asked has one entry fewer than div_edges.
    """
    vco_edges = _edges(vco_edges, least=2, what="VCO edges")
    div_edges = _edges(div_edges, least=2, what="div edges")
    asked = np.asarray(asked, dtype=float)
    if asked.shape != (div_edges.size - 1,):
        raise MeasureError(f"{asked.size} asked ratios for {div_edges.size - 1} divider cycles")
    if not np.all(np.isfinite(asked)):
        raise MeasureError("asked ratios hold NaN values")
    if div_edges[0] < vco_edges[0] or div_edges[-1] > vco_edges[-1]:
        raise MeasureError("div edges outside the span of the VCO edges")
    counted = np.diff(np.searchsorted(vco_edges, div_edges, side="right"))
    return int(np.count_nonzero(counted != asked)), counted


def word_at(time, bits, instants, level):
    """Integer word of logic bits (LSB first) sampled at instants, by linear interpolation."""
    word = np.zeros(len(instants), dtype=int)
    for weight, bit in enumerate(bits):
        time_checked, bit = _samples(time, bit)
        word += (np.interp(instants, time_checked, bit) > level).astype(int) << weight
    return word


def waveforms(path, columns):
    """Vectors of a wrdata file, as read_wrdata, with garbled files raised as MeasureError."""
    try:
        time, vectors = read_wrdata(path, columns)
    except (ValueError, SimulationError) as error:
        raise MeasureError(f"{path}: {error}") from error
    for vector in [time, *vectors]:
        _samples(time, vector)
    return time, vectors


def table(path, names):
    """Vectors of a single-scale wrdata file with a names line (set wr_singlescale, wr_vecnames)."""
    found = columns(path, ["time", *names])
    time = found.pop("time")
    for vector in found.values():
        _samples(time, vector)
    return time, found


def columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, checked against names."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            data = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if [name.lower() for name in header] != [name.lower() for name in names]:
        raise MeasureError(f"{path}: columns {' '.join(header)}, expected {' '.join(names)}")
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite values")
    return {name: data[:, index] for index, name in enumerate(names)}


