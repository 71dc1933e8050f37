"""Supply bench, after the deck: the change of the tap-to-clock delay at the deciding read.

Each slow cycle's tap delay runs from clk_slow's fall to the crossing of the slow taps on which
tap falls, and each fast cycle's clock delay from clk_fast's fall to the detector clock's fall.
Both pairs come from one edge of their ring's sense node, so the ring's period and the phase
between the rings drop out, and what is left is the tap drivers on vloc_det against the clock
paths on the rings' own supplies.
"""

import os
import sys
from pathlib import Path

from cuyver import measure, spice

START_S = 40e-9
DECIDING_S = 5e-9
SETTLED_FROM_S = 90e-9
NAMES = ["v(xcore.stap)", "v(xcore.stapb)", "v(xcore.fdtap)", "v(clk_slow)", "v(clk_fast)",
         "v(vloc_fast)"]


class SupplyError(spice.SpiceError):
    pass


def paired_delays(references, events):
    """Return (event time, event minus its nearest reference) for every event that has a
    reference within 0.45 of the references' spacing."""
    if len(references) < 2:
        raise SupplyError(f"{len(references)} reference edges, need 2")
    spacings = sorted(later - earlier for earlier, later in zip(references, references[1:]))
    bound = spacings[len(spacings) // 2] * 0.45
    pairs = []
    for event in events:
        delay = event - min(references, key=lambda edge: abs(edge - event))
        if abs(delay) < bound:
            pairs.append((event, delay))
    return pairs


def first_and_settled(delays, name):
    """The delay of the first cycle at or after the deciding time, and the mean of the settled
    cycles."""
    deciding = [delay for time, delay in delays if time >= START_S + DECIDING_S]
    settled = [delay for time, delay in delays if time >= SETTLED_FROM_S]
    if not deciding or len(settled) < 5:
        raise SupplyError(f"{name}: {len(deciding)} cycles after the deciding time and "
                          f"{len(settled)} settled cycles, need 1 and 5")
    return deciding[0], sum(settled) / len(settled)


def delay_figures(columns, vdd):
    t = columns["time"]
    difference = [b - a for a, b in zip(columns["v(xcore.stap)"], columns["v(xcore.stapb)"])]
    taps = [time for time in measure.crossings(t, difference, 0.0, "rise") if time > START_S]
    slow_clock = measure.crossings(t, columns["v(clk_slow)"], vdd / 2, "fall")
    fast_clock = measure.crossings(t, columns["v(clk_fast)"], vdd / 2, "fall")
    vloc = measure.average(t, columns["v(vloc_fast)"], SETTLED_FROM_S, t[-1])
    detector_clock = [time for time in measure.crossings(t, columns["v(xcore.fdtap)"], vloc / 2,
                                                         "fall") if time > START_S]

    tap_first, tap_settled = first_and_settled(paired_delays(slow_clock, taps), "slow taps")
    clock_first, clock_settled = first_and_settled(paired_delays(fast_clock, detector_clock),
                                                   "detector clock")
    return {
        "tap_delay_first_ps": tap_first * 1e12,
        "tap_delay_settled_ps": tap_settled * 1e12,
        "clock_delay_first_ps": clock_first * 1e12,
        "clock_delay_settled_ps": clock_settled * 1e12,
        "det_delay_change_ps": ((tap_first - clock_first) - (tap_settled - clock_settled)) * 1e12,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise SupplyError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    columns = measure.read_wrdata(Path(folder) / "delays.txt", names=NAMES, single_scale=True)
    for name, value in delay_figures(columns, float(vdd)).items():
        spice.print_figure(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"supply bench: {error}", file=sys.stderr)
        sys.exit(1)
