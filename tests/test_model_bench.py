import importlib.util
from pathlib import Path

import pytest


def _bench():
    path = Path(__file__).resolve().parent.parent / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# RESOLVE TIMES
# Edges 1 to 4 carry 10 mV and edges 5 to 8 carry 5 mV, and each overdrive keeps its slowest edge.

def _resolve_values(delays):
    values = {}
    for edge, (high, low) in enumerate(delays, start=1):
        clock = edge * 1.25e-9
        values.update({f"clock_{edge}": clock, f"high_{edge}": clock + high, f"low_{edge}": clock + low})
    return values


DELAYS = [(390e-12, 380e-12), (395e-12, 400e-12), (370e-12, 360e-12), (385e-12, 390e-12),
          (430e-12, 420e-12), (425e-12, 437e-12), (410e-12, 400e-12), (415e-12, 405e-12)]


def test_resolve_times_known_answer():
    times = _bench().resolve_times(_resolve_values(DELAYS))
    assert times == pytest.approx({10e-3: 400e-12, 5e-3: 437e-12})


def test_resolve_times_keep_the_slowest_edge_in_either_order():
    bench = _bench()
    forward = bench.resolve_times(_resolve_values(DELAYS))
    backward = bench.resolve_times(_resolve_values(DELAYS[3::-1] + DELAYS[:3:-1]))
    assert backward == pytest.approx(forward)


def test_resolve_times_fail_on_a_missing_measure_or_no_decision():
    bench = _bench()
    values = _resolve_values(DELAYS)
    del values["low_6"]
    with pytest.raises(bench.SimulationError):
        bench.resolve_times(values)
    with pytest.raises(bench.SimulationError):
        bench.resolve_times(_resolve_values(DELAYS[:7] + [(415e-12, 2e-9)]))
    with pytest.raises(bench.SimulationError):
        bench.resolve_times({**_resolve_values(DELAYS), "high_2": float("nan")})
