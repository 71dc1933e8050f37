"""Waveform measurements for the command benches."""

import math


class MeasureError(ValueError):
    pass


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, names=None, single_scale=None):
    """Return {"time": [...], name: [...]} from an ngspice wrdata file.

    single_scale=None detects the layout. Columns are read as pairs
    (time v1 time v2 ...) when their count is even and every even column
    repeats the first, and as one scale (set wr_singlescale) otherwise.
    A header line from wr_vecnames is skipped. Names default to v1, v2, ...
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None

    rows = []
    width = None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if not rows and not all(_is_number(field) for field in fields):
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if width is None:
            width = len(values)
        elif len(values) != width:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {width}")
        rows.append(values)

    if not rows:
        raise MeasureError(f"{path}: no data")
    if width < 2:
        raise MeasureError(f"{path}: needs a time column and at least one signal")

    columns = [list(column) for column in zip(*rows)]
    if single_scale is None:
        paired = width % 2 == 0 and all(columns[index] == columns[0]
                                        for index in range(2, width, 2))
        single_scale = not paired
    if single_scale:
        signals = columns[1:]
    else:
        if width % 2:
            raise MeasureError(f"{path}: odd column count {width} for time and value pairs")
        signals = columns[1::2]

    if names is None:
        names = [f"v{index}" for index in range(1, len(signals) + 1)]
    if len(names) != len(signals):
        raise MeasureError(f"{path}: {len(signals)} signals, {len(names)} names given")
    result = {"time": columns[0]}
    result.update(zip(names, signals))
    return result


def crossings(t, v, level, edge="rise"):
    """Return the linearly interpolated times at which v crosses level."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if len(t) != len(v):
        raise MeasureError(f"time has {len(t)} points, signal {len(v)}")

    times = []
    for index in range(len(t) - 1):
        before, after = v[index], v[index + 1]
        if edge == "rise":
            crossed = before < level <= after
        else:
            crossed = before > level >= after
        if crossed:
            fraction = (level - before) / (after - before)
            times.append(t[index] + fraction * (t[index + 1] - t[index]))
    return times


def period(t, v, level, cycles_min=20, skip=2):
    """Return the mean period over every whole cycle after the first skip rising edges."""
    edges = crossings(t, v, level, "rise")[skip:]
    cycles = len(edges) - 1
    if cycles < cycles_min:
        raise MeasureError(f"{max(cycles, 0)} whole cycles after skipping {skip} edges, "
                           f"need {cycles_min}")
    return (edges[-1] - edges[0]) / cycles


def value_at(t, v, time):
    """Return v linearly interpolated at time."""
    if not t or not t[0] <= time <= t[-1]:
        raise MeasureError(f"time {time:g} is outside the waveform")
    low, high = 0, len(t) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if t[middle] <= time:
            low = middle
        else:
            high = middle
    if t[high] == t[low]:
        return v[high]
    fraction = (time - t[low]) / (t[high] - t[low])
    return v[low] + fraction * (v[high] - v[low])


def average(t, v, start, stop):
    """Return the time average of v from start to stop (trapezoids on the samples)."""
    if not start < stop:
        raise MeasureError(f"empty averaging window {start:g} to {stop:g}")
    total = 0.0
    for index in range(len(t) - 1):
        left, right = max(t[index], start), min(t[index + 1], stop)
        if right > left:
            low = v[index] if left == t[index] else value_at(t, v, left)
            high = v[index + 1] if right == t[index + 1] else value_at(t, v, right)
            total += (right - left) * (low + high) / 2
    if not t or t[0] > start or t[-1] < stop:
        raise MeasureError(f"averaging window {start:g} to {stop:g} is outside the waveform")
    return total / (stop - start)


def code_at_valid(t, bits, valid, vdd):
    """Return [(time, code)] with the bus (bits LSB first) read mid-way through each valid pulse.

    Only whole pulses count. A pulse still high at the end of the run is left out.
    """
    threshold = vdd / 2
    rises = crossings(t, valid, threshold, "rise")
    falls = crossings(t, valid, threshold, "fall")

    readings = []
    for rise in rises:
        fall = next((time for time in falls if time > rise), None)
        if fall is None:
            break
        middle = (rise + fall) / 2
        code = sum(1 << index for index, bit in enumerate(bits)
                   if value_at(t, bit, middle) > threshold)
        readings.append((middle, code))
    return readings


def worst(values, reference=0.0):
    """Return the signed difference from reference that is largest in magnitude."""
    differences = [value - reference for value in values]
    if not differences:
        raise MeasureError("no values to compare")
    if not all(math.isfinite(difference) for difference in differences):
        raise MeasureError(f"non-finite value in {list(values)}")
    return max(differences, key=abs)


def worst_change_pct(values, reference):
    """Return the largest absolute change from reference, in percent of it."""
    if reference == 0 or not math.isfinite(reference):
        raise MeasureError(f"reference {reference} cannot scale a change")
    return abs(worst(values, reference) / reference) * 100


def spread(values):
    """Return the largest absolute difference between any two values."""
    values = list(values)
    if not values:
        raise MeasureError("no values to compare")
    return max(values) - min(values)


def code_error_lsb(code_02, code_05, code_09, lsb_ps):
    """Return the worst code error against 0.2 ns, so fixed offsets cancel."""
    if not lsb_ps > 0:
        raise MeasureError(f"LSB must be positive, not {lsb_ps}")
    return max(abs(code_05 - code_02 - 300 / lsb_ps), abs(code_09 - code_02 - 700 / lsb_ps))


def longest_gap_periods(edges, start, end, fallback_period):
    """Return the longest stretch without a rising edge from the first edge in [start, end] to
    end, the stretch after the last edge included, over the median interval between edges.

    With fewer than three intervals there is no period to take, and fallback_period divides; a
    window with no edge is one gap as long as the window.
    """
    if not start < end:
        raise MeasureError(f"empty window {start:g} to {end:g}")
    if not fallback_period > 0:
        raise MeasureError(f"fallback period must be positive, not {fallback_period}")
    inside = sorted(edge for edge in edges if start <= edge <= end)
    if not inside:
        return (end - start) / fallback_period
    intervals = [later - earlier for earlier, later in zip(inside, inside[1:])]
    gaps = intervals + [end - inside[-1]]
    if len(intervals) < 3:
        return max(gaps) / fallback_period
    ordered = sorted(intervals)
    middle = len(ordered) // 2
    median = ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2
    return max(gaps) / median


def settling_time(t, v, since, tolerance, tail):
    """Return the time after `since` at which v last stood outside tolerance (a fraction) of its
    settled value, and that value, the average over the last `tail` seconds.

    The settled value must hold: when the average over the `tail` before the last one differs
    from it by more than a tenth of the tolerance, the run was too short to say, and this raises.
    """
    end = t[-1]
    if not 0 < tolerance < 1:
        raise MeasureError(f"tolerance must be a fraction, not {tolerance}")
    if not since + 2 * tail <= end:
        raise MeasureError(f"run ends at {end:g}, too short for two tails of {tail:g} after {since:g}")
    settled = average(t, v, end - tail, end)
    earlier = average(t, v, end - 2 * tail, end - tail)
    if settled == 0:
        raise MeasureError("settled value is zero")
    if abs(earlier - settled) > tolerance / 10 * abs(settled):
        raise MeasureError(f"not settled: {earlier:g} then {settled:g} over the last two tails")
    band = tolerance * abs(settled)
    last_outside = None
    for index in range(len(t)):
        if t[index] >= since and abs(v[index] - settled) > band:
            last_outside = index
    if last_outside is None:
        return 0.0, settled
    if last_outside + 1 >= len(t):
        raise MeasureError("still outside the band at the end of the run")
    # interpolate the crossing into the band between the last sample outside and the next
    t0, t1 = t[last_outside], t[last_outside + 1]
    d0 = abs(v[last_outside] - settled) - band
    d1 = abs(v[last_outside + 1] - settled) - band
    crossing = t0 if d0 == d1 else t0 + (t1 - t0) * d0 / (d0 - d1)
    return max(crossing, since) - since, settled
