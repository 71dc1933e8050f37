"""INL and DNL of a converter's transfer, swept in equal steps of interval."""

import math


class LinearityError(ValueError):
    pass


def _checked(transfer):
    points = sorted(transfer)
    if len(points) < 2:
        raise LinearityError(f"{len(points)} points, need a sweep")
    for interval, code, overflow in points:
        if not math.isfinite(interval):
            raise LinearityError(f"interval {interval} is not finite")
    return points


def step_of(points):
    steps = {round(later[0] - earlier[0], 6) for earlier, later in zip(points, points[1:])}
    if len(steps) != 1 or min(steps) <= 0:
        raise LinearityError(f"the sweep is not in equal steps: {sorted(steps)[:4]}")
    return steps.pop()


def histogram(transfer, low_ps, high_ps):
    """Return (step_ps, codes in order, {code: points}) from low_ps to high_ps.

    A point with no code or with overflow inside the range is an error.
    """
    points = _checked(transfer)
    step = step_of(points)
    inside = [point for point in points if low_ps - 1e-9 <= point[0] <= high_ps + 1e-9]
    if len(inside) < 2 or inside[0][0] > low_ps + step or inside[-1][0] < high_ps - step:
        raise LinearityError(f"the sweep does not cover {low_ps:g} to {high_ps:g} ps")
    bad = [interval for interval, code, overflow in inside if code is None or overflow]
    if bad:
        raise LinearityError(f"{len(bad)} points read overflow or no code from {bad[0]:g} ps on")
    counts = {}
    for _, code, _ in inside:
        counts[code] = counts.get(code, 0) + 1
    return step, [code for _, code, _ in inside], counts


def linearity(transfer, low_ps=0.0, high_ps=1000.0):
    """Return a dict with lsb_ps, dnl and inl (per code) and their worst magnitudes.

    The first and last codes of the range are cut by its ends, so the codes between them are
    judged. DNL is each code's width over the mean width, less one; INL is taken at each
    transition against the line through the first and last ones.
    """
    step, order, counts = histogram(transfer, low_ps, high_ps)
    first, last = order[0], order[-1]
    inner = list(range(first + 1, last))
    if len(inner) < 3:
        raise LinearityError(f"codes {first} to {last} leave {len(inner)} whole codes")
    mean = sum(counts.get(code, 0) for code in inner) / len(inner)
    dnl = {code: counts.get(code, 0) / mean - 1 for code in inner}
    inl, total = {}, 0.0
    for code in inner + [last]:
        inl[code] = total
        total += dnl.get(code, 0.0)
    decreasing = sum(1 for earlier, later in zip(order, order[1:]) if later < earlier)
    return {
        "lsb_ps": mean * step,
        "dnl": dnl,
        "inl": inl,
        "dnl_lsb": max(abs(value) for value in dnl.values()),
        "inl_lsb": max(abs(value) for value in inl.values()),
        "missing_codes": sum(1 for code in inner if counts.get(code, 0) == 0),
        "decreasing_steps": decreasing,
        "first_code": first,
        "last_code": last,
    }


def full_scale(transfer, low_ps=0.0):
    """Return (last interval that converts, converting points past the first overflow).

    From low_ps on, the first overflow ends the range; any code read after it has aliased.
    """
    points = [point for point in _checked(transfer) if point[0] >= low_ps - 1e-9]
    if not points or points[0][1] is None or points[0][2]:
        raise LinearityError(f"no code at {low_ps:g} ps")
    end = next((index for index, (_, code, overflow) in enumerate(points)
                if code is None or overflow), None)
    if end is None:
        raise LinearityError("the sweep never reaches overflow")
    aliased = sum(1 for _, code, overflow in points[end:] if code is not None and not overflow)
    return points[end - 1][0], aliased
