import pytest

from cuyver import bench_supply


def test_each_event_takes_its_nearest_reference():
    references = [10e-9, 12e-9, 14e-9]
    events = [9.8e-9, 12.1e-9, 13.9e-9]
    delays = [delay for _, delay in bench_supply.paired_delays(references, events)]
    assert delays == pytest.approx([-0.2e-9, 0.1e-9, -0.1e-9])


def test_event_without_a_near_reference_is_dropped():
    references = [10e-9, 12e-9, 14e-9]
    pairs = bench_supply.paired_delays(references, [15.5e-9])
    assert pairs == []


def test_first_cycle_after_the_deciding_time_against_the_settled_mean():
    delays = [(40.5e-9 + 2e-9 * index, (5 - min(index, 5)) * 1e-12) for index in range(40)]
    first, settled = bench_supply.first_and_settled(delays, "test")
    assert first == pytest.approx(2e-12)
    assert settled == pytest.approx(0.0)


def test_too_few_settled_cycles_fail():
    with pytest.raises(bench_supply.SupplyError):
        bench_supply.first_and_settled([(46e-9, 0.0), (91e-9, 0.0)], "test")
