"""Model bench: block parameters at the corner, then the model swept over 0 to 1.5 ns."""

import csv
import sys

from cuyver import blocks, jitter, linearity, measure, model, spice

SWEEP_TO_PS = 1500.0
POINTS_PER_LSB = 20
RANGE_PS = (0.0, 1000.0)


def write_transfer(path, transfer):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["interval_ps", "code", "overflow"])
        for interval, code, overflow in transfer:
            writer.writerow([f"{interval:.3f}", "" if code is None else code,
                             "" if overflow is None else overflow])


def write_linearity(path, figures):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "dnl_lsb", "inl_lsb"])
        for code in sorted(figures["inl"]):
            dnl = figures["dnl"].get(code)
            writer.writerow([code, "" if dnl is None else f"{dnl:.4f}", f"{figures['inl'][code]:.4f}"])


def main():
    env = spice.bench_env()
    trimmed, parameters, found = blocks.model_parameters(env, env.dir)
    code, coarse = trimmed["code"], trimmed["coarse"]
    spice.print_figure("trim_fast_code", coarse)
    spice.print_figure("trim_code", code)
    for name, value in sorted({**parameters, **found}.items()):
        spice.print_figure(name, value)

    lsb = parameters["slow_period_ps"] - parameters["fast_period_ps"]
    if not lsb > 0:
        raise spice.SpiceError(f"the slow ring is not slower at code {code}: {lsb:.2f} ps")
    step = round(lsb / POINTS_PER_LSB, 3)
    transfer = model.sweep(env.dir, parameters, code, RANGE_PS[0], SWEEP_TO_PS, step, coarse)
    write_transfer(env.dir / "transfer.csv", transfer)
    spice.print_figure("sweep_step_ps", step)
    spice.print_figure("sweep_points", len(transfer))

    scale, aliased = linearity.full_scale(transfer, RANGE_PS[0])
    spice.print_figure("full_scale_ps", scale)
    spice.print_figure("alias_points", aliased)

    figures = linearity.linearity(transfer, *RANGE_PS)
    write_linearity(env.dir / "linearity.csv", figures)
    for name in ("lsb_ps", "first_code", "last_code", "missing_codes", "decreasing_steps"):
        spice.print_figure(f"model_{name}", figures[name])
    spice.print_figure("dnl_lsb", figures["dnl_lsb"])
    spice.print_figure("inl_lsb", figures["inl_lsb"])

    for name, value in jitter.jitter_estimate(env, env.dir, code, parameters["fast_period_ps"],
                                              lsb).items():
        spice.print_figure(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError, model.ModelError,
            linearity.LinearityError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
