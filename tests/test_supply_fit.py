import numpy as np
import pytest

from kawddr import supply_fit

FREQUENCY = np.logspace(7, 10, 301)


def test_impedance_by_hand():
    # at 100 MHz: (0.05 + j0.1571)(0.25 - j0.7234) / (0.30 - j0.5663) = 0.1262 / 0.6409 = 0.1969 ohm
    assert supply_fit.impedance([100e6], 0.25e-9, 0.05, 2.2e-9, 0.25)[0] == pytest.approx(0.1969, abs=2e-4)


def test_fit_recovers_the_network():
    magnitude = supply_fit.impedance(FREQUENCY, 0.25e-9, 0.05, 2.2e-9, 0.25)
    henry, ohm, rms = supply_fit.fit_package(FREQUENCY, magnitude, 2.2e-9, 0.25)
    assert henry == pytest.approx(0.25e-9, rel=0.03)
    assert ohm == pytest.approx(0.05, rel=0.05)
    assert rms < 0.01


def test_fit_tells_inductance_from_resistance():
    # twice the inductance moves the fit by a factor of 2, not the resistance
    magnitude = supply_fit.impedance(FREQUENCY, 0.5e-9, 0.05, 2.2e-9, 0.25)
    henry, ohm, _ = supply_fit.fit_package(FREQUENCY, magnitude, 2.2e-9, 0.25)
    assert henry == pytest.approx(0.5e-9, rel=0.03)
    assert ohm == pytest.approx(0.05, rel=0.05)


def test_fit_refuses_bad_input():
    magnitude = supply_fit.impedance(FREQUENCY, 0.25e-9, 0.05, 2.2e-9, 0.25)
    with pytest.raises(supply_fit.FitError):
        supply_fit.fit_package(FREQUENCY, -magnitude, 2.2e-9, 0.25)
    with pytest.raises(supply_fit.FitError):
        supply_fit.fit_package(FREQUENCY[:5], magnitude[:5], 2.2e-9, 0.25)
    with pytest.raises(supply_fit.FitError):
        supply_fit.fit_package(FREQUENCY, magnitude, 0.0, 0.25)
