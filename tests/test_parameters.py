from pathlib import Path

import numpy as np
import pytest

from kawddr import parameters

CASES = Path(__file__).parent / "cases" / "parameters"
SAMPLER = parameters.BLOCKS["sampler"]


def test_good_file_reads_every_item():
    found = parameters.load(CASES / "sampler_good.par", SAMPLER)
    assert found == {"resolve_ps": 412.5, "kickback_mv": 3.1, "vref_fraction": 0.7, "vref_lsb_mv": 6.25}


def test_missing_file_fails():
    with pytest.raises(parameters.ParameterError, match="does not exist"):
        parameters.load(CASES / "sampler_absent.par", SAMPLER)


def test_garbled_value_fails():
    with pytest.raises(parameters.ParameterError, match="not a number"):
        parameters.load(CASES / "sampler_garbled.par", SAMPLER)


def test_missing_item_fails():
    with pytest.raises(parameters.ParameterError, match="kickback_mv"):
        parameters.load(CASES / "sampler_missing_item.par", SAMPLER)


def test_implausible_value_fails():
    with pytest.raises(parameters.ParameterError, match="outside"):
        parameters.load(CASES / "sampler_implausible.par", SAMPLER)


def test_value_not_finite_fails():
    with pytest.raises(parameters.ParameterError, match="not finite"):
        parameters.load(CASES / "sampler_not_finite.par", SAMPLER)


def test_table_shorter_than_its_count_fails():
    with pytest.raises(parameters.ParameterError, match="not the 100"):
        parameters.load(CASES / "channel_short_table.par", parameters.BLOCKS["channel"])


def test_unknown_and_repeated_items_fail(tmp_path):
    good = (CASES / "sampler_good.par").read_text()
    path = tmp_path / "extra.par"
    path.write_text(good + "gain_db 3\n")
    with pytest.raises(parameters.ParameterError, match="not an item"):
        parameters.load(path, SAMPLER)
    path.write_text(good + "resolve_ps 400\n")
    with pytest.raises(parameters.ParameterError, match="twice"):
        parameters.load(path, SAMPLER)


def test_written_file_reads_back(tmp_path):
    items = {"step_s": 5e-12, "count": 120, "start_s": 1e-10, "edge_s": 6e-11, "source_ohm": 40, "term_ohm": 60,
             "dc_ohm": 2,
             "low_v": 0.5, "high_v": 1.2, "pulse": np.linspace(0, 0.4, 120)}
    parameters.write(tmp_path / "channel.par", items)
    found = parameters.load_block(tmp_path, "channel")
    assert found["pulse"] == pytest.approx(items["pulse"])
    assert found["count"] == 120


def test_write_refuses_a_value_that_is_not_finite(tmp_path):
    with pytest.raises(parameters.ParameterError):
        parameters.write(tmp_path / "sampler.par", {"resolve_ps": float("inf")})
