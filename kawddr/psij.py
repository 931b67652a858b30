"""Supply-induced jitter sensitivity of an inverting chain from its dc delay change, PSRR and delay.

The equations follow Sun, Lee and Hwang, A Generalized Power Supply Induced Jitter Model Based on
Power Supply Rejection Ratio Response (Section II, eq. 4; Section III-B, eqs. 5 to 8). The paper's
TIE is ideal minus actual time. Ours is actual minus ideal (positive when late), so every
sensitivity returned here is the negative of the paper's expression. Units are ps/mV.
"""

import numpy as np


class PsijError(ValueError):
    pass


# DC PART

def dc_jitter_sensitivity(t_pd_max, t_pd_min, v_dd_max, v_dd_min):
    """(T_pd,max - T_pd,min) / (V_dd,max - V_dd,min) in ps/mV, eqs. 3 and 7; delays in s, supplies in V.

    T_pd,max is the delay at V_dd,min. The result is positive for a path that slows as the supply drops.
    """
    values = np.array([t_pd_max, t_pd_min, v_dd_max, v_dd_min], dtype=float)
    if not np.all(np.isfinite(values)):
        raise PsijError("a delay or supply of the dc test is not finite")
    if not v_dd_max > v_dd_min:
        raise PsijError(f"supply extremes {v_dd_min} and {v_dd_max} are not in order")
    return (t_pd_max - t_pd_min) * 1e12 / ((v_dd_max - v_dd_min) * 1e3)


def stage_directions(count, output_rising):
    """True for each stage of an inverting chain whose output rises, the last stage given."""
    return [bool(output_rising) == ((count - 1 - k) % 2 == 0) for k in range(count)]


def dc_parts(delay_sensitivities, rising):
    """PSRR_p / Slope of each stage from the dc jitter sensitivity measured across each stage, eq. 6.

    A stage whose output falls has no PSRR at dc, so the dc delay change it shows comes from the
    level of its input, which is the output of the rising stage before it. That change is given to
    the rising stage, as eq. 6 gives the whole dc change of stages #1 to #7 to their rising stages,
    and the falling stage takes the dc part of that rising stage. A falling first stage has no
    rising stage before it and keeps its own dc change.
    """
    delay_sensitivities = np.asarray(delay_sensitivities, dtype=float)
    if delay_sensitivities.ndim != 1 or delay_sensitivities.size != len(rising) or not len(rising):
        raise PsijError("one dc jitter sensitivity and one edge direction are needed for each stage")
    if not np.all(np.isfinite(delay_sensitivities)):
        raise PsijError("a dc jitter sensitivity is not finite")
    parts = np.array(delay_sensitivities)
    for k in range(len(rising)):
        if rising[k] and k + 1 < len(rising) and not rising[k + 1]:
            parts[k] = delay_sensitivities[k] + delay_sensitivities[k + 1]
    for k in range(1, len(rising)):
        if not rising[k] and rising[k - 1]:
            parts[k] = parts[k - 1]
    return parts


# FREQUENCY PART

def normalised(psrr, psrr_p):
    """PSRR'(w) = PSRR(w) / PSRR_p (Section II)."""
    psrr = np.asarray(psrr, dtype=complex)
    if not np.all(np.isfinite(psrr)):
        raise PsijError("a PSRR value is not finite")
    if not abs(psrr_p) > 0:
        raise PsijError("PSRR_p is zero")
    return psrr / abs(psrr_p)


def signed_terms(parts, psrr_rise, psrr_fall, rising, orphan_first=True):
    """Local jitter of each stage, eq. 5's terms, in the paper's sign (positive when early).

    A rising stage adds (PSRR_p / Slope) PSRR'_rise(w), a falling stage subtracts
    (PSRR_p / Slope) PSRR'_fall(w), with PSRR'_rise measured with the stage input low and
    PSRR'_fall with it high, both normalised to the stage's own PSRR_p. A falling first stage
    keeps its own dc change (see dc_parts), which is added with the stage's rise response.
    """
    psrr_rise = np.atleast_2d(np.asarray(psrr_rise, dtype=complex))
    psrr_fall = np.atleast_2d(np.asarray(psrr_fall, dtype=complex))
    count = len(rising)
    if psrr_rise.shape != psrr_fall.shape or psrr_rise.shape[0] != count or len(parts) != count:
        raise PsijError("every stage needs a dc part and a rise and a fall PSRR over the same frequencies")
    terms = np.zeros(psrr_rise.shape, dtype=complex)
    for k in range(count):
        if rising[k]:
            terms[k] = parts[k] * psrr_rise[k]
        else:
            terms[k] = -parts[k] * psrr_fall[k]
    if orphan_first and count and not rising[0]:
        terms[0] += parts[0] * psrr_rise[0]
    return terms


def signed_sum(parts, psrr_rise, psrr_fall, rising, orphan_first=True):
    """Sum of the local jitter of every stage, eq. 5, in the paper's sign (positive when early)."""
    return signed_terms(parts, psrr_rise, psrr_fall, rising, orphan_first).sum(axis=0)


def time_average(frequency, t_p0):
    """exp(j w T_p0 / 2) sinc(w T_p0 / 2) of eq. 4; numpy's sinc is sin(pi x) / (pi x)."""
    frequency = np.asarray(frequency, dtype=float)
    if not t_p0 > 0:
        raise PsijError(f"propagation delay {t_p0} is not positive")
    return np.exp(1j * np.pi * frequency * t_p0) * np.sinc(frequency * t_p0)


def sensitivity(frequency, parts, psrr_rise, psrr_fall, rising, t_p0):
    """S(f) in ps/mV, late positive: minus eq. 8."""
    total = signed_sum(parts, psrr_rise, psrr_fall, rising)
    result = -total * time_average(frequency, t_p0)
    if not np.all(np.isfinite(result)):
        raise PsijError("the sensitivity is not finite")
    return result


def stage_average(frequency, delays):
    """exp(j w c_k) sinc(w tau_k / 2) of each stage, c_k its centre time after the chain's input edge.

    Each row is the mean of exp(j w t) over the stage's own switching window, so the rows of equal
    delays add up to the chain's count times eq. 4's single average."""
    frequency = np.asarray(frequency, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size == 0 or not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise PsijError("every stage needs a positive, finite delay")
    centres = np.cumsum(delays) - delays / 2
    return (np.exp(2j * np.pi * frequency[None, :] * centres[:, None])
            * np.sinc(frequency[None, :] * delays[:, None]))


def sensitivity_per_stage(frequency, parts, psrr_rise, psrr_fall, rising, delays):
    """S(f) in ps/mV, late positive, with each stage's term taken at its own centre time."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    terms = signed_terms(parts, psrr_rise, psrr_fall, rising)
    if len(delays) != terms.shape[0]:
        raise PsijError(f"{len(delays)} stage delays for {terms.shape[0]} stages")
    result = -(terms * stage_average(frequency, delays)).sum(axis=0)
    if not np.all(np.isfinite(result)):
        raise PsijError("the sensitivity is not finite")
    return result


# COMPARISON

def agreement_error(model, reference):
    """Largest |S_model - S_tie| / |S_tie| in percent over paired values."""
    model = np.asarray(model, dtype=complex).ravel()
    reference = np.asarray(reference, dtype=complex).ravel()
    if model.size == 0 or model.shape != reference.shape:
        raise PsijError("model and reference must be paired, non-empty lists")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(reference))):
        raise PsijError("a sensitivity is not finite")
    if np.any(reference == 0):
        raise PsijError("a reference sensitivity is zero")
    return float(np.max(np.abs(model - reference) / np.abs(reference)) * 100)


def peak(values):
    """Largest magnitude of a set of sensitivities."""
    values = np.asarray(values, dtype=complex).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise PsijError("the sensitivities are empty or not finite")
    return float(np.max(np.abs(values)))
