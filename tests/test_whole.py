"""Clock stimulus of the search logic in the lock deck"""

import pytest

from lpf import whole


def edges(path):
    rows = [line.split() for line in path.read_text().splitlines()]
    return [(float(time), state) for time, state in rows]


def test_clock_edges_follow_the_clock_source(tmp_path):
    path = tmp_path / "clock.txt"
    whole.clock_stimulus(path, stop=2e-6)
    rows = edges(path)
    assert rows[0] == (0.0, "0s")
    assert rows[1] == (pytest.approx(1.0011e-6, abs=1e-15), "1s")
    assert rows[2] == (pytest.approx(1.1261e-6, abs=1e-15), "0s")
    assert rows[3] == (pytest.approx(1.2511e-6, abs=1e-15), "1s")


def test_clock_alternates_and_rises_in_time(tmp_path):
    path = tmp_path / "clock.txt"
    whole.clock_stimulus(path)
    rows = edges(path)
    times = [time for time, _ in rows]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert all(a[1] != b[1] for a, b in zip(rows, rows[1:]))
    assert times[-1] > 105e-6
    rises = sum(1 for _, state in rows if state == "1s")
    assert rises == 420


def test_hold_off_by_more_than_a_millivolt_fails():
    whole.check_hold(0.6009, 0.6, "held")
    with pytest.raises(whole.measure.MeasureError):
        whole.check_hold(0.6011, 0.6, "held")
    with pytest.raises(whole.measure.MeasureError):
        whole.check_hold(0.5989, 0.6, "small")
