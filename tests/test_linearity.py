import math

import pytest

from cuyver import linearity


def ideal(offset_ps=7.0, lsb_ps=20.0, step_ps=1.0, stop_ps=1500.0, widths=None):
    """Transfer of a converter with equal codes, or with the widths given for some codes."""
    edges, edge, code = {}, -offset_ps, 0
    while edge < stop_ps:
        edges[code] = edge
        edge += (widths or {}).get(code, lsb_ps)
        code += 1
    points = []
    for index in range(int(stop_ps / step_ps) + 1):
        interval = index * step_ps
        value = max(c for c, start in edges.items() if start <= interval)
        points.append((interval, min(value, 63), int(value > 63)))
    return points


def test_equal_codes_have_no_error():
    figures = linearity.linearity(ideal())
    assert figures["lsb_ps"] == pytest.approx(20.0)
    assert figures["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["first_code"] == 0 and figures["last_code"] == 50


def test_one_wide_code():
    figures = linearity.linearity(ideal(widths={20: 40.0}))
    # codes 1 to 48 are whole: 47 of 20 ps and one of 40 ps
    assert figures["last_code"] == 49
    mean = (47 * 20 + 40) / 48
    assert figures["dnl"][20] == pytest.approx(40 / mean - 1)
    assert figures["dnl_lsb"] == pytest.approx(40 / mean - 1)
    assert figures["inl"][21] == pytest.approx(sum(figures["dnl"][c] for c in range(1, 21)))
    assert figures["inl_lsb"] > 0.45


def test_narrow_code_is_negative():
    figures = linearity.linearity(ideal(widths={30: 10.0}))
    assert figures["dnl"][30] < -0.45
    assert figures["dnl_lsb"] == pytest.approx(abs(figures["dnl"][30]))


def test_missing_code():
    figures = linearity.linearity(ideal(widths={30: 0.0}))
    assert figures["missing_codes"] == 1
    assert figures["dnl"][30] == -1.0


def test_order_of_points_does_not_matter():
    points = ideal(widths={12: 30.0})
    assert linearity.linearity(points[::-1]) == linearity.linearity(points)


def test_step_from_sweep():
    figures = linearity.linearity(ideal(step_ps=0.5, lsb_ps=19.0))
    assert figures["lsb_ps"] == pytest.approx(19.0, abs=0.05)


def test_overflow_inside_range_fails():
    with pytest.raises(linearity.LinearityError, match="overflow"):
        linearity.linearity(ideal(lsb_ps=10.0))


def test_missing_valid_fails():
    points = ideal()
    points[300] = (points[300][0], None, None)
    with pytest.raises(linearity.LinearityError, match="no code"):
        linearity.linearity(points)


def test_uneven_steps_fail():
    points = ideal()
    del points[5]
    with pytest.raises(linearity.LinearityError, match="equal steps"):
        linearity.linearity(points)


def test_short_sweep_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.linearity(ideal(stop_ps=800.0))
    with pytest.raises(linearity.LinearityError):
        linearity.linearity([])


def test_full_scale_and_alias():
    points = ideal()
    scale, aliased = linearity.full_scale(points)
    # code 63 starts at 63 * 20 - 7 ps and ends 20 ps later
    assert scale == pytest.approx(63 * 20 - 7 + 20 - 1)
    assert aliased == 0
    points[-10] = (points[-10][0], 3, 0)
    assert linearity.full_scale(points) == (scale, 1)


def test_full_scale_needs_overflow_and_a_code_at_zero():
    with pytest.raises(linearity.LinearityError, match="never reaches overflow"):
        linearity.full_scale(ideal(stop_ps=900.0))
    points = ideal()
    points[0] = (0.0, 63, 1)
    with pytest.raises(linearity.LinearityError, match="no code"):
        linearity.full_scale(points)
    assert math.isfinite(linearity.full_scale(ideal(offset_ps=19.0))[0])
