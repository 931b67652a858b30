"""Strobe pulses through the read path and the write strobe's place in the DQ eye."""
import numpy as np

from kawddr import waveform


class TimingError(waveform.WaveformError):
    pass


def pulse_heights(time, wave, edges, delay, ui):
    """Highest level of the output pulse that each input edge launches, one delay later.

    The pulse of edge k is looked for from half a UI before edges[k] + delay to 1.5 UI after it, which
    holds a one-UI pulse and stops short of the next pulse of a strobe that toggles every UI.
    """
    time, wave = waveform.check_waveform(time, wave, error=TimingError)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise TimingError("no input edge to find a pulse for")
    if not (np.isfinite(delay) and delay > 0 and ui > 0):
        raise TimingError(f"delay {delay} and unit interval {ui} must be positive")
    heights = []
    for edge in edges:
        begin, end = edge + delay - ui / 2, edge + delay + 1.5 * ui
        if begin < time[0] or end > time[-1]:
            raise TimingError(f"the waveform ends before the pulse of the edge at {edge * 1e9:.3f} ns")
        inside = (time >= begin) & (time <= end)
        heights.append(float(wave[inside].max()) if inside.any() else float(np.interp(begin, time, wave)))
    return np.array(heights)


def steady_delay(inputs, outputs):
    """Delay of the last output edge after the last input edge, which a lost early pulse cannot shift."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size == 0 or outputs.size == 0:
        raise TimingError("no input or no output edge")
    delay = outputs[-1] - inputs[-1]
    if delay <= 0:
        raise TimingError(f"the last output edge comes {-delay * 1e12:.0f} ps before the last input edge")
    return float(delay)


def offsets_from_centres(crossings, first_centre, ui):
    """Signed offset of each crossing from the nearest eye centre, the centres being first_centre + k * ui.

    Positive means the crossing comes after the centre. The result lies in [-ui/2, ui/2).
    """
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or crossings.size == 0 or not np.all(np.isfinite(crossings)):
        raise TimingError("no strobe crossing to place in the eye")
    if not (np.isfinite(first_centre) and ui > 0):
        raise TimingError(f"eye centre {first_centre} or unit interval {ui} is not usable")
    return (crossings - first_centre + ui / 2) % ui - ui / 2


def sampling_sides(crossings, instants, ui):
    """Setup and hold of a sampler over a burst: the data crossings folded onto each sampling instant.

    Setup is the shortest time from a crossing to the next instant within one UI before it, hold the
    shortest time from an instant to the next crossing within one UI after it. A bit between equal
    neighbours has no crossing on that side and adds nothing to it.
    """
    crossings = np.sort(np.asarray(crossings, dtype=float))
    instants = np.asarray(instants, dtype=float)
    for name, values in (("data crossing", crossings), ("sampling instant", instants)):
        if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
            raise TimingError(f"no {name} to fold")
    if not ui > 0:
        raise TimingError(f"unit interval {ui} is not positive")
    setup, hold = [], []
    for instant in instants:
        before = crossings[(crossings > instant - ui) & (crossings <= instant)]
        after = crossings[(crossings > instant) & (crossings < instant + ui)]
        if before.size:
            setup.append(instant - before.max())
        if after.size:
            hold.append(after.min() - instant)
    if not setup or not hold:
        raise TimingError(f"the data crosses {len(setup)} times before and {len(hold)} times after the "
                          f"{instants.size} sampling instants")
    return float(min(setup)), float(min(hold))


def fifo_sides(time, outputs, edges, threshold):
    """Setup and hold of a register that takes several outputs at each of its write edges, worst over
    the outputs and the edges.

    Setup is the time from the last crossing of any output before an edge, hold the time from the edge
    to the first crossing after it. A side with no crossing runs to the waveform's start or end, and
    the third value counts those sides, so a caller can say that a figure is bounded by the run.
    """
    time = np.asarray(time, dtype=float)
    if not outputs:
        raise TimingError("no output to time against the write edges")
    moments = []
    for wave in outputs:
        time, wave = waveform.check_waveform(time, wave, error=TimingError)
        for rising in (True, False):
            moments.append(waveform.crossings(time, wave, threshold, rising, error=TimingError))
    moments = np.sort(np.concatenate(moments))
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise TimingError("no write edge to time the outputs against")
    if edges.min() <= time[0] or edges.max() >= time[-1]:
        raise TimingError("a write edge lies outside the waveform")
    setup, hold, open_sides = [], [], 0
    for edge in edges:
        before = moments[moments <= edge]
        after = moments[moments > edge]
        setup.append(edge - (before[-1] if before.size else time[0]))
        hold.append((after[0] if after.size else time[-1]) - edge)
        open_sides += (before.size == 0) + (after.size == 0)
    return float(min(setup)), float(min(hold)), int(open_sides)
