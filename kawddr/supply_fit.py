"""Package inductance and resistance of a supply network from its die impedance and its decap."""

import numpy as np


class FitError(ValueError):
    pass


def impedance(frequency, henry, ohm, farad, esr):
    """|Z| at the die: package R and L to the board, in parallel with the decap's C and ESR."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    package = ohm + 1j * omega * henry
    decap = esr + 1 / (1j * omega * farad)
    return np.abs(package * decap / (package + decap))


def fit_package(frequency, magnitude, farad, esr, band=(10e6, 1e9), points=300):
    """L and R that fit |Z| best on a log scale over the band, by a search over log grids."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.shape != magnitude.shape or frequency.ndim != 1:
        raise FitError("frequency and impedance must be paired 1-D arrays")
    if not (np.all(np.isfinite(magnitude)) and np.all(magnitude > 0)):
        raise FitError("the impedance holds a value that is not finite and positive")
    if not (farad > 0 and esr > 0):
        raise FitError(f"decap {farad} F with {esr} ohm is not a capacitor")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 10:
        raise FitError("fewer than ten impedance points in the fitted band")
    frequency, target = frequency[inside], np.log(magnitude[inside])

    henries = np.logspace(-11, np.log10(5e-9), points)
    ohms = np.logspace(-3, np.log10(2.0), points)
    best = (np.inf, None, None)
    for henry in henries:
        error = [np.sum((np.log(impedance(frequency, henry, ohm, farad, esr)) - target) ** 2) for ohm in ohms]
        index = int(np.argmin(error))
        if error[index] < best[0]:
            best = (error[index], henry, ohms[index])
    rms, henry, ohm = np.sqrt(best[0] / frequency.size), best[1], best[2]
    if henry in (henries[0], henries[-1]) or ohm in (ohms[0], ohms[-1]):
        raise FitError(f"the fit ends on the edge of its search ({henry:g} H, {ohm:g} ohm)")
    return henry, ohm, rms
