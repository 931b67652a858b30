"""Pulse response of a linear channel from its sampled transfer function."""

import numpy as np


def _grid(freq, response):
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or response.shape != freq.shape:
        raise ValueError("frequency and response must be 1-D arrays of the same length")
    if freq.size < 16:
        raise ValueError(f"{freq.size} frequency points are too few for a pulse response")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise ValueError("frequency or response holds a value that is not finite")
    if freq[0] != 0.0:
        raise ValueError("the frequency grid must start at 0 Hz")
    step = freq[1] - freq[0]
    if step <= 0 or not np.allclose(np.diff(freq), step, rtol=1e-6, atol=0):
        raise ValueError("the frequency grid must be uniform and rising")
    if abs(response[0].imag) > 1e-9 * max(abs(response[0].real), 1e-30):
        raise ValueError("the response at 0 Hz must be real")
    return freq, response, step


def trapezoid_spectrum(freq, width, edge):
    """Fourier transform of a unit pulse that starts rising at t = 0, with linear edges of
    `edge` (0 to 100 %) and `width` between its 50 % points."""
    if not (width > 0 and edge > 0 and edge < width):
        raise ValueError(f"pulse width {width} and edge {edge} must satisfy 0 < edge < width")
    freq = np.asarray(freq, dtype=float)
    return width * np.sinc(freq * width) * np.sinc(freq * edge) * np.exp(-1j * np.pi * freq * (width + edge))


def pulse_response(freq, response, width, edge):
    """Time samples and output of the transfer function driven by the trapezoid pulse.

    The grid runs from 0 Hz to fmax in steps of df, so the result has a step of 1/(2 fmax) and
    repeats after 1/df. The time window must hold the whole response."""
    freq, response, step = _grid(freq, response)
    spectrum = trapezoid_spectrum(freq, width, edge) * response
    count = 2 * (freq.size - 1)
    dt = 1.0 / (count * step)
    output = np.fft.irfft(spectrum, n=count) / dt
    return np.arange(count) * dt, output


def largest_difference_pct(time, value, time_ref, value_ref):
    """Largest difference between two waveforms over their common span, in percent of the
    reference's peak. The first is interpolated onto the reference's samples."""
    arrays = [np.asarray(a, dtype=float) for a in (time, value, time_ref, value_ref)]
    time, value, time_ref, value_ref = arrays
    for t, v in ((time, value), (time_ref, value_ref)):
        if t.ndim != 1 or t.shape != v.shape or t.size < 2:
            raise ValueError("each waveform needs matching 1-D time and value arrays of two or more samples")
        if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
            raise ValueError("a waveform holds a value that is not finite")
        if np.any(np.diff(t) <= 0):
            raise ValueError("waveform time must rise")
    inside = (time_ref >= time[0]) & (time_ref <= time[-1])
    if inside.sum() < 2:
        raise ValueError("the waveforms do not overlap in time")
    peak = np.max(np.abs(value_ref[inside]))
    if peak == 0:
        raise ValueError("the reference waveform is zero")
    difference = np.interp(time_ref[inside], time, value) - value_ref[inside]
    return 100.0 * np.max(np.abs(difference)) / peak
