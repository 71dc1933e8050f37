import pytest

from cuyver import blocks

STEP = 2e-12
VDD = 1.8
VLOC = 1.0
START = 20e-9
INTERVAL = 0.3e-9
ENABLE = {"slow": START + 0.2e-9, "fast": START + INTERVAL + 0.25e-9}
RING = {
    "slow": {"period": 2.08e-9, "fall": 1.85e-9, "rise": 2.65e-9, "high": 1.25e-9, "dtap": 1.55e-9,
             "tap": 1.60e-9, "tap_high": 1.05e-9, "step": 0.4e-3},
    "fast": {"period": 2.06e-9, "fall": 1.80e-9, "rise": 2.60e-9, "high": 1.20e-9, "dtap": 1.50e-9,
             "tap": 1.65e-9, "tap_high": 1.10e-9, "step": -0.2e-3},
}
HIT_READ = 12
DECISION = 0.86e-9


def square(t, first, period, high):
    """1 from first + k period for high, 0 otherwise, 0 before first."""
    if t < first:
        return 0.0
    return 1.0 if (t - first) % period < high else 0.0


def columns(drop_hit=False, stop=None):
    stop = stop or ENABLE["fast"] + 32 * 2.1e-9
    t = [index * STEP for index in range(int(stop / STEP))]
    data = {"time": t}
    for node in blocks.TIMING_NODES:
        data[f"v({node})"] = []
    hit_time = ENABLE["fast"] + RING["fast"]["dtap"] + HIT_READ * RING["fast"]["period"] + DECISION
    for time in t:
        row = {"start": 0.0, "stop": 0.0, "hit": VDD if time > hit_time and not drop_hit else 0.0,
               "vloc_det": VLOC}
        for ring, values in RING.items():
            enable = ENABLE[ring]
            period = values["period"]
            running = time > enable
            row[f"en_{ring}"] = VDD if running else 0.0
            if not running or time < enable + values["fall"]:
                clock = VDD
            elif time < enable + values["rise"]:
                clock = 0.0
            else:
                clock = VDD * square(time, enable + values["rise"], period, values["high"])
            row[f"clk_{ring}"] = clock
            window = square(time, enable + values["tap"], period, values["tap_high"])
            plus, minus, dtap = blocks.TAPS[ring]
            row[plus.split(".")[1]] = window
            row[minus.split(".")[1]] = 1.0 - window
            low = running and (time - enable - values["dtap"]) % period < period / 2 \
                and time > enable + values["dtap"]
            row[dtap.split(".")[1]] = 0.0 if low else VLOC
            row[f"vloc_{ring}"] = VLOC + (values["step"] if running else 0.0)
        for node in blocks.TIMING_NODES:
            data[f"v({node})"].append(row[node.split(".")[-1]])
    return data


@pytest.fixture(scope="module")
def parameters():
    return blocks.timing_parameters(columns(), VDD, START * 1e9, INTERVAL * 1e9)


def test_receivers(parameters):
    # the pin's time is the midpoint of its 100 ps source edge
    assert parameters["start_delay_ps"] == pytest.approx(150.0, abs=STEP * 1e12)
    assert parameters["stop_delay_ps"] == pytest.approx(200.0, abs=STEP * 1e12)


@pytest.mark.parametrize("ring", ["slow", "fast"])
def test_rings(parameters, ring):
    values = RING[ring]
    tolerance = 2 * STEP * 1e12
    assert parameters[f"{ring}_period_ps"] == pytest.approx(values["period"] * 1e12, abs=0.1)
    for name, key in (("clock_fall_ps", "fall"), ("clock_rise_ps", "rise"), ("clock_high_ps", "high"),
                      ("dtap_fall_ps", "dtap"), ("tap_rise_ps", "tap"), ("tap_high_ps", "tap_high")):
        assert parameters[f"{ring}_{name}"] == pytest.approx(values[key] * 1e12, abs=tolerance), name
    assert parameters[f"{ring}_vloc_running_v"] == pytest.approx(VLOC + values["step"])
    assert parameters[f"{ring}_vloc_step_mv"] == pytest.approx(values["step"] * 1e3)


def test_decision(parameters):
    assert parameters["detector_decision_ps"] == pytest.approx(DECISION * 1e12, abs=2 * STEP * 1e12)


def test_hit_that_never_reads_leads_fails():
    with pytest.raises(blocks.BlockError, match="never reads"):
        blocks.timing_parameters(columns(drop_hit=True), VDD, START * 1e9, INTERVAL * 1e9)


def test_short_run_fails():
    with pytest.raises(blocks.BlockError, match="clock rises"):
        blocks.timing_parameters(columns(stop=START + 30e-9), VDD, START * 1e9, INTERVAL * 1e9)
