import math

import numpy
import pytest

from farms import core_bench, sim, stimulus


def test_trip_point_between_runs():
    assert core_bench.trip_point(30.0, -50.0) == pytest.approx(50.0)


def test_trip_point_extrapolates_and_keeps_sign():
    assert core_bench.trip_point(-10.0, -50.0) == pytest.approx(0.0)
    assert core_bench.trip_point(50.0, 10.0) == pytest.approx(120.0)


def test_trip_point_fails_without_slope():
    with pytest.raises(ValueError):
        core_bench.trip_point(5.0, 5.0)


def square_table(plan, vdd, words, late=0.0):
    """Outputs that step to each read's word 1 ns after its edge, or later by late."""
    time = numpy.linspace(0, stimulus.edge_time(len(plan) + 1), 20001)
    table = {"time": time}
    for bit in range(16):
        values = numpy.zeros_like(time)
        for index, cycle in enumerate(plan):
            if cycle.expect is None:
                continue
            word = words.get(index, cycle.expect)
            values[time >= stimulus.edge_time(index) + 1e-9 + late] = vdd * (word >> bit & 1)
        table[f"q{bit}"] = values
    return table


def test_read_errors_counts_wrong_bits():
    plan = stimulus.access()
    reads = [index for index, cycle in enumerate(plan) if cycle.expect is not None]
    good = square_table(plan, 1.8, {})
    assert core_bench.read_errors(good, plan, 1.8, 16)[0] == 0
    bad = square_table(plan, 1.8, {reads[1]: plan[reads[1]].expect ^ 0b101})
    assert core_bench.read_errors(bad, plan, 1.8, 16)[0] == 2


def test_access_time_of_known_step():
    plan = stimulus.access()
    times = core_bench.access_times(square_table(plan, 1.8, {}, late=0.5e-9), plan, 1.8, 16)
    # the table steps over one sample of 1/20000 of the run
    assert max(times) == pytest.approx(1.5e-9, abs=0.02e-9)
    assert min(times) == pytest.approx(1.5e-9, abs=0.02e-9)


def test_access_time_of_missing_edge_is_infinite():
    plan = stimulus.access()
    table = square_table(plan, 1.8, {})
    table["q3"][:] = 0.0
    assert math.isinf(max(core_bench.access_times(table, plan, 1.8, 16)))


def test_march_plan_edges():
    plan = stimulus.march()
    assert stimulus.march_edges(plan) == (65, 127, 128, 129)
    writes = [cycle for cycle in plan[65:129] if cycle.write]
    assert len(writes) == 32


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.read_table(tmp_path / "waves.txt", ["v(q0)"])
