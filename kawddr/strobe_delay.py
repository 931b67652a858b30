"""Edge delays of the strobe path and the delay-line figures taken from them."""
import numpy as np

from kawddr import waveform


class MeasurementError(waveform.WaveformError):
    pass


def crossings(time, wave, level, rising):
    """Times where wave crosses level in one direction, by linear interpolation."""
    return waveform.crossings(time, wave, level, rising, error=MeasurementError)


def paired_delays(inputs, outputs, largest):
    """Delay of every input edge to the output edge of the same order, for a chain that drops no edge.

    Input edges whose output has not come by the end are left out. Every delay must lie in
    (0, largest), and no delay may differ from the one before by half an input spacing or more,
    which catches an extra or a lost edge even where the shifted delay still lies in range.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size == 0 or outputs.size == 0:
        raise MeasurementError("no input or no output edge")
    if outputs.size > inputs.size:
        raise MeasurementError(f"{outputs.size} output edges for {inputs.size} input edges")
    delays = outputs - inputs[:outputs.size]
    if np.any(delays <= 0) or np.any(delays >= largest):
        bad = int(np.nonzero((delays <= 0) | (delays >= largest))[0][0])
        raise MeasurementError(f"edge {bad} pairs to a delay of {delays[bad] * 1e12:.1f} ps")
    if delays.size > 1:
        jumps = np.abs(np.diff(delays))
        spacing = np.diff(inputs).min()
        if np.any(jumps >= spacing / 2):
            bad = int(np.nonzero(jumps >= spacing / 2)[0][0]) + 1
            raise MeasurementError(f"edge {bad} changes the delay by {jumps[bad - 1] * 1e12:.1f} ps, "
                                   "so an output edge is lost or extra")
    return inputs[:outputs.size], delays


def delay_at(starts, inputs, delays):
    """Delay of the first paired input edge at or after each start time."""
    result = []
    for start in starts:
        after = np.nonzero(inputs >= start)[0]
        if after.size == 0:
            raise MeasurementError(f"no paired edge after {start * 1e9:.3f} ns")
        result.append(delays[after[0]])
    return np.array(result)


def figures(rise, fall):
    """Delay-line figures in ps from rise and fall delays (s) over codes 0 to N, in code order.

    The range is the smaller of the two edges' ranges, the largest step the larger and the smallest
    step the smaller, so each figure is the worse edge.
    """
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if rise.shape != fall.shape or rise.ndim != 1 or rise.size < 2:
        raise MeasurementError("rise and fall must be equal 1-D arrays over two codes or more")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise MeasurementError("a delay is not finite")
    steps = np.concatenate([np.diff(rise), np.diff(fall)])
    return {
        "range_ps": 1e12 * min(rise[-1] - rise[0], fall[-1] - fall[0]),
        "max_step_ps": 1e12 * steps.max(),
        "min_step_ps": 1e12 * steps.min(),
        "rise_fall_max_diff_ps": 1e12 * np.abs(rise - fall).max(),
        "insertion_ps": 1e12 * max(rise[0], fall[0]),
    }


def nearest_code(rise, fall, added):
    """Code whose delay above code 0, averaged over both edges, is nearest to added (s)."""
    mean = (np.asarray(rise) + np.asarray(fall)) / 2
    return int(np.argmin(np.abs(mean - mean[0] - added)))


def coarse_sweep(rise, fall, start, end):
    """Rise and fall delay (s) of every code at a coarse setting measured at its first and last code only.

    rise and fall are the delays of every code at coarse low, and start and end the (rise, fall) delays at
    the setting's first and last code. The coarse group sits ahead of the fine stages, so the setting adds
    a near-constant shift to each edge, taken here as linear in the code between its two measured ends.
    """
    rise, fall = (np.asarray(edge, dtype=float) for edge in (rise, fall))
    try:
        ends = np.asarray([start, end], dtype=float)
    except ValueError:
        raise MeasurementError(f"coarse sweep ends {start!r} and {end!r} are not (rise, fall) pairs") from None
    if rise.shape != fall.shape or rise.ndim != 1 or rise.size < 2 or ends.shape != (2, 2):
        raise MeasurementError("a coarse sweep needs equal 1-D rise and fall delays and two (rise, fall) ends")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall)) and np.all(np.isfinite(ends))):
        raise MeasurementError("a delay of the coarse sweep is not finite")
    weight = np.arange(rise.size) / (rise.size - 1)
    shifted = []
    for edge, index in ((rise, 0), (fall, 1)):
        first, last = ends[0][index] - edge[0], ends[1][index] - edge[-1]
        shifted.append(edge + first + (last - first) * weight)
    return shifted[0], shifted[1]


def widest_run(passes):
    """First and last code of the widest run of passing codes, or None where no code passes.

    A run ends at a failing code or at the last code, and a later run replaces the kept one only when it
    is wider, so the earliest of equal runs is kept.
    """
    passes = np.asarray(passes)
    if passes.ndim != 1 or passes.size < 2 or passes.dtype != bool:
        raise MeasurementError("passes must be a 1-D boolean array over two codes or more")
    best, start = None, None
    for code, passing in enumerate(passes):
        if passing and start is None:
            start = code
        if start is not None and (not passing or code == passes.size - 1):
            last = code if passing else code - 1
            if best is None or last - start > best[1] - best[0]:
                best = (start, last)
            start = None
    return best


def trained_pick(runs, last_code):
    """Coarse setting, alignment, centre code and closed flag that read centring takes from its runs.

    runs maps every (coarse, alignment) of the sweep to the (first, last) code of its widest passing run,
    or to None. A run is closed when it touches neither code 0 nor last_code. The earliest alignment with
    a closed run wins, and at equal alignment the centre nearest the middle code, the first found on a tie.
    Without a closed run the widest clipped run wins, again the first found on a tie.
    """
    if not runs:
        raise MeasurementError("no run to pick from")
    keys = sorted(runs)
    settings = sorted({coarse for coarse, _ in keys})
    alignments = sorted({alignment for _, alignment in keys})
    grid = [(coarse, alignment) for coarse in range(len(settings)) for alignment in range(len(alignments))]
    if keys != grid:
        raise MeasurementError(f"runs cover {keys}, not every coarse setting and alignment from 0")
    middle = (last_code + 1) // 2
    closed, clipped = None, None
    for key in keys:
        run = runs[key]
        if run is None:
            continue
        if (len(run) != 2 or any(isinstance(code, bool) or not isinstance(code, (int, np.integer)) for code in run)
                or not 0 <= run[0] <= run[1] <= last_code):
            raise MeasurementError(f"coarse {key[0]} alignment {key[1]}: run {run!r} is not two codes in order")
        first, last = int(run[0]), int(run[1])
        centre = (first + last) // 2
        if first != 0 and last != last_code:
            distance = abs(centre - middle)
            if closed is None or key[1] < closed[1] or (key[1] == closed[1] and distance < abs(closed[2] - middle)):
                closed = (*key, centre, True)
        elif clipped is None or last - first > clipped[4]:
            clipped = (*key, centre, False, last - first)
    if closed is not None:
        return closed
    if clipped is not None:
        return clipped[:4]
    raise MeasurementError("no code passes at any coarse setting and alignment, so training fails")


def centre_margin(sweeps, ui, data_delay, largest_alignment):
    """Distance of the trained read-eye centre from the nearer end of its fine sweep, with the pick it comes from.

    sweeps maps each coarse setting to the (rise, fall) delays in s of every code. The eye of alignment k
    at the sampler inputs spans data_delay + k*ui to one UI later, and a code passes when both its edges
    lie inside it. Runs of alignments 0 to largest_alignment are picked as read centring picks them, and
    the margin is taken from that alignment's eye centre to the later edge at the first code and the
    earlier edge at the last code. Returns (margin, pick, runs), the margin negative where the centre
    lies outside the sweep.
    """
    if not sweeps:
        raise MeasurementError("no fine sweep to judge")
    if isinstance(largest_alignment, bool) or not isinstance(largest_alignment, int) or largest_alignment < 0:
        raise MeasurementError(f"largest alignment {largest_alignment!r} is not a whole number of UI")
    runs, ends, sizes = {}, {}, set()
    for coarse, (rise, fall) in sorted(sweeps.items()):
        rise, fall = (np.asarray(edge, dtype=float) for edge in (rise, fall))
        if rise.shape != fall.shape or rise.ndim != 1 or rise.size < 2:
            raise MeasurementError(f"coarse {coarse}: rise and fall must be equal 1-D arrays over two codes or more")
        if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))) or min(rise.min(), fall.min()) <= 0:
            raise MeasurementError(f"coarse {coarse}: a delay is not finite and positive")
        low, high = max(rise[0], fall[0]), min(rise[-1], fall[-1])
        if high <= low:
            raise MeasurementError(f"coarse {coarse}: sweep from {low * 1e12:.1f} to {high * 1e12:.1f} ps")
        ends[coarse] = (low, high)
        sizes.add(rise.size)
        early, late = np.minimum(rise, fall), np.maximum(rise, fall)
        for alignment in range(largest_alignment + 1):
            left = data_delay + alignment * ui
            runs[coarse, alignment] = widest_run((early > left) & (late < left + ui))
    if len(sizes) != 1:
        raise MeasurementError(f"the coarse settings sweep {sorted(sizes)} codes, not one count")
    pick = trained_pick(runs, sizes.pop() - 1)
    low, high = ends[pick[0]]
    centre = data_delay + ui / 2 + pick[1] * ui
    return min(centre - low, high - centre), pick, runs


def first_pulses(pad_rises, out_rises, out_falls, bursts, span):
    """Width of the first output pulse of each burst, for bursts of two strobe pulses.

    bursts holds the (start, end) time of each burst at the pad. Each burst must hold two rising pad
    crossings, and exactly two rising output crossings must follow its first one within span (s).
    The width runs from the first output rise to the next output fall, which must come before the
    second output rise.
    """
    pad_rises, out_rises, out_falls = (np.asarray(edges, dtype=float) for edges in (pad_rises, out_rises, out_falls))
    widths = []
    for index, (start, end) in enumerate(bursts):
        pads = pad_rises[(pad_rises >= start) & (pad_rises < end)]
        if pads.size != 2:
            raise MeasurementError(f"burst {index}: {pads.size} strobe pulses at the pad, not 2")
        outs = out_rises[(out_rises > pads[0]) & (out_rises < pads[0] + span)]
        if outs.size != 2:
            raise MeasurementError(f"burst {index}: {outs.size} output pulses for 2 at the pad, "
                                   "so the first preamble pulse is lost or split")
        falls = out_falls[(out_falls > outs[0]) & (out_falls < outs[1])]
        if falls.size != 1:
            raise MeasurementError(f"burst {index}: the first output pulse has {falls.size} falling edges")
        widths.append(falls[0] - outs[0])
    return np.array(widths)


def first_excursions(time, waves, start, span, departure):
    """Height (V) of the first pulse of each wave after start, measured from the wave's level at start.

    A pulse begins where the wave first leaves that level by more than departure, upwards or downwards,
    and its height is the largest distance from the level within span after that, so a second pulse
    must not begin within span. A wave that never leaves its level has lost the pulse.
    """
    if not (np.isfinite(start) and span > 0 and departure > 0):
        raise MeasurementError(f"start {start}, span {span} and departure {departure} must be finite and positive")
    heights = []
    for index, wave in enumerate(waves):
        time_checked, wave = waveform.check_waveform(time, wave, error=MeasurementError)
        if not time_checked[0] <= start < time_checked[-1]:
            raise MeasurementError(f"start {start * 1e9:.3f} ns lies outside the waveform")
        level = np.interp(start, time_checked, wave)
        after = time_checked >= start
        away = np.nonzero(after & (np.abs(wave - level) > departure))[0]
        if away.size == 0:
            raise MeasurementError(f"wave {index}: no pulse after {start * 1e9:.3f} ns")
        begin = time_checked[away[0]]
        if begin + span > time_checked[-1]:
            raise MeasurementError(f"wave {index}: the pulse at {begin * 1e9:.3f} ns runs past the waveform")
        inside = (time_checked >= begin) & (time_checked <= begin + span)
        heights.append(np.abs(wave[inside] - level).max())
    return np.array(heights)
