"""Time interval error of a clock edge train and its sensitivity to a supply ripple."""

import numpy as np

from kawddr import waveform

MINIMUM_EDGES = 8


class TieError(waveform.WaveformError):
    pass


# WAVEFORMS

def read_waveform(path, count=1):
    """Time and `count` voltage vectors from an ngspice wrdata file (a time column before each vector)."""
    return waveform.read_waveform(path, count, error=TieError)


def check_waveform(time, volts):
    return waveform.check_waveform(time, volts, error=TieError)


# EDGES

def crossings(time, volts, threshold):
    """Rising and falling threshold crossings, each linearly interpolated between samples."""
    time, volts = check_waveform(time, volts)

    # A sample exactly at the threshold counts as above here, so cross the mirrored wave downward.
    rising = waveform.crossings(time, -volts, -threshold, False, error=TieError)
    falling = waveform.crossings(time, -volts, -threshold, True, error=TieError)
    return rising, falling


def pair_edges(output_edges, input_edges, latency=None):
    """Index of the input edge that launched each output edge.

    Without a latency the launching edge is the latest input edge at or before the output edge,
    which holds while the path delay is shorter than the input edge spacing. With a latency it is
    the input edge nearest to the output edge less that latency.
    """
    output_edges = np.asarray(output_edges, dtype=float)
    input_edges = np.asarray(input_edges, dtype=float)
    if input_edges.size < 2 or np.any(np.diff(input_edges) <= 0):
        raise TieError("input edges must be two or more increasing times")
    if latency is None:
        index = np.searchsorted(input_edges, output_edges, side="right") - 1
    else:
        target = output_edges - latency
        index = np.clip(np.searchsorted(input_edges, target), 1, input_edges.size - 1)
        index = np.where(np.abs(input_edges[index - 1] - target) <= np.abs(input_edges[index] - target),
                         index - 1, index)
    keep = index >= 0
    if keep.sum() and np.any(np.diff(index[keep]) <= 0):
        raise TieError("two output edges pair with the same input edge; give the path latency")
    return index, keep


# TIE

def tie(edges, period=None, counts=None):
    """TIE of each edge, actual minus ideal time (positive when late), and the ideal times.

    The ideal clock is t0 + n * period with n the edge count; t0 and, without a given period,
    the period itself are fitted by least squares.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < MINIMUM_EDGES:
        raise TieError(f"{edges.size} edges, at least {MINIMUM_EDGES} are needed")
    if not np.all(np.isfinite(edges)):
        raise TieError("an edge time is not finite")
    if counts is None:
        if period is None:
            period = np.median(np.diff(edges))
        counts = np.round((edges - edges[0]) / period)
    counts = np.asarray(counts, dtype=float)
    if period is None:
        period, start = np.polyfit(counts, edges, 1)
    else:
        if not period > 0:
            raise TieError(f"period {period} is not positive")
        start = np.mean(edges - counts * period)
    ideal = start + counts * period
    return edges - ideal, ideal


def phasor(times, values, frequency, drift=False):
    """Complex amplitude X of values = Re{X exp(j w t)} + offset (+ slope t), least squares."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1:
        raise TieError("times and values must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise TieError("a time or value is not finite")
    if not frequency > 0:
        raise TieError(f"frequency {frequency} is not positive")
    omega = 2 * np.pi * frequency
    columns = [np.cos(omega * times), np.sin(omega * times), np.ones_like(times)]
    if drift:
        columns.append((times - times.mean()) / max(np.ptp(times), 1e-300))
    basis = np.column_stack(columns)
    if times.size < MINIMUM_EDGES or times.size < 2 * basis.shape[1]:
        raise TieError(f"{times.size} points are too few for a fit of {basis.shape[1]} terms")
    solution, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < basis.shape[1]:
        raise TieError("the points do not separate the ripple from the offset; record more of a ripple period")
    return complex(solution[0], -solution[1])


def edge_sensitivity(output_edges, input_edges, frequency, supply_time, supply_volts, period=None,
                     latency=None, drift=True, start=None):
    """TIE phasor over ripple phasor in ps/mV, both referred to the launching input edge times.

    Referring the TIE to the output edge times instead would rotate the result by exp(-j w T)
    for a path delay T.
    """
    output_edges = np.asarray(output_edges, dtype=float)
    if start is not None:
        output_edges = output_edges[output_edges >= start]
    index, keep = pair_edges(output_edges, input_edges, latency)
    output_edges, index = output_edges[keep], index[keep]
    launch = np.asarray(input_edges, dtype=float)[index]
    errors, _ = tie(output_edges, period, counts=index)
    supply_time, supply_volts = check_waveform(supply_time, supply_volts)
    if launch[0] < supply_time[0] or launch[-1] > supply_time[-1]:
        raise TieError("the supply waveform does not cover every launching edge")
    ripple = phasor(launch, np.interp(launch, supply_time, supply_volts), frequency, drift)
    if abs(ripple) < 1e-6:
        raise TieError(f"no ripple at {frequency:.4g} Hz on the supply")
    jitter = phasor(launch, errors, frequency, drift)
    result = (jitter * 1e12) / (ripple * 1e3)
    if not np.isfinite(result):
        raise TieError("the sensitivity is not finite")
    return result


def sensitivities(time, output, source, supply, frequency, period=None, threshold=None,
                  source_threshold=0.0, inverting=False, latency=None, drift=True, start=None):
    """Sensitivity of the rising and the falling output edges, each against its own input edges."""
    time, output = check_waveform(time, output)
    source = check_waveform(time, source)[1]
    supply = check_waveform(time, supply)[1]
    if threshold is None:
        threshold = 0.5 * (output.min() + output.max())
    out_rise, out_fall = crossings(time, output, threshold)
    in_rise, in_fall = crossings(time, source, source_threshold)
    launch_of_rise, launch_of_fall = (in_fall, in_rise) if inverting else (in_rise, in_fall)
    return {
        "rise": edge_sensitivity(out_rise, launch_of_rise, frequency, time, supply, period, latency, drift, start),
        "fall": edge_sensitivity(out_fall, launch_of_fall, frequency, time, supply, period, latency, drift, start),
    }
