from pathlib import Path

import numpy as np
import pytest

from kawddr import eye, strobe_delay, tie
from kawddr.waveform import WaveformError, check_waveform, crossings, read_waveform

CASES = Path(__file__).parent / "cases"


def triangle():
    """Up from 0 to 1.2 V over 0 to 1.2 ns, back down to 0 V at 2.4 ns."""
    time = np.linspace(0, 2.4e-9, 13)
    return time, np.interp(time, [0, 1.2e-9, 2.4e-9], [0.0, 1.2, 0.0])


def test_rising_and_falling_crossings_of_a_ramp():
    time, volts = triangle()
    assert crossings(time, volts, 0.45, True) == pytest.approx([0.45e-9], abs=1e-15)
    assert crossings(time, volts, 0.45, False) == pytest.approx([1.95e-9], abs=1e-15)


def test_a_lone_ramp_crosses_in_its_own_direction_only():
    time = np.linspace(0, 1e-9, 6)
    up = np.linspace(0, 1.2, 6)
    assert crossings(time, up, 0.3, True) == pytest.approx([0.25e-9], abs=1e-15)
    assert crossings(time, up, 0.3, False).size == 0
    assert crossings(time, up[::-1], 0.3, False) == pytest.approx([0.75e-9], abs=1e-15)
    assert crossings(time, up[::-1], 0.3, True).size == 0


def test_file_reads_back(tmp_path):
    time, volts = triangle()
    path = tmp_path / "triangle.txt"
    np.savetxt(path, np.column_stack([time, volts, time, 1.2 - volts]))
    read_time, (first, second) = read_waveform(path, 2)
    assert np.allclose(read_time, time)
    assert np.allclose(first, volts)
    assert np.allclose(second, 1.2 - volts)


@pytest.mark.parametrize("name", ["waveform_not_written.txt", "waveform_garbled.txt"])
def test_missing_or_garbled_file_fails(name):
    with pytest.raises(WaveformError):
        read_waveform(CASES / name)


def test_bad_waveform_fails():
    with pytest.raises(WaveformError):
        check_waveform([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0])
    with pytest.raises(WaveformError):
        check_waveform([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 2.0, 3.0])
    with pytest.raises(WaveformError):
        crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5, True)
    with pytest.raises(WaveformError):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], np.nan, True)


def test_each_module_raises_its_own_error():
    for module, error in ((eye, eye.EyeError), (tie, tie.TieError)):
        assert issubclass(error, WaveformError)
        with pytest.raises(error):
            module.read_waveform(CASES / "waveform_garbled.txt")
    assert issubclass(strobe_delay.MeasurementError, WaveformError)
    with pytest.raises(strobe_delay.MeasurementError):
        strobe_delay.crossings([0.0, 1.0], [0.0], 0.5, True)
