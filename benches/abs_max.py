#!/usr/bin/env python3
"""Highest available input at the top code at which the RF path stays within 1.98 V."""
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pa_comp  # noqa: E402
import pa_comp_cw  # noqa: E402
import stepped_input as plan  # noqa: E402
import whole_stress  # noqa: E402
from spice_run import environment, run_ngspice  # noqa: E402
from squall_meas import MeasurementError, available_dbm, peaks, phasor, read_plot  # noqa: E402

LIMIT_V = whole_stress.LIMIT_V
FIRST_DBM = -12
STEPS = 25
# Steps are four times as long as pa_comp's, because far above P1dB the drain and gate DC
# can take longer to settle. The RF-path peaks of a step's last two quarters must agree.
CYCLES = 40
START = 10e-9
SETTLE_TOLERANCE_V = 0.01
LEVEL_TOLERANCE_DB = 0.1


@dataclass(frozen=True)
class Step:
    level_dbm: float
    pin_dbm: float
    vds: dict
    vgd: dict
    drift_v: float
    overshoot_v: float
    ripple_v: float


def levels():
    return [FIRST_DBM + k for k in range(STEPS)]


def step_windows():
    length = CYCLES / plan.F0
    for k in range(STEPS):
        yield START + k * length, START + (k + 1) * length


def envelope():
    return plan.envelope(levels(), CYCLES, START)


def write_input(path):
    body = "\n".join(f"+ {t:.6e} {v:.6e}" for t, v in envelope())
    path.write_text("* stepped input envelope, written by benches/abs_max.py\n"
                    f"* {STEPS} steps of 1 dB from {FIRST_DBM} dBm available, {CYCLES} cycles "
                    f"each from {START * 1e9:g} ns\n"
                    f"venv env 0 pwl(\n{body} )\n")


def deck(header, netlist, include, saves):
    """pa_comp's deck with this grid as its input and only the given vectors saved."""
    lines = pa_comp_cw.deck_lines(header, netlist)
    source = pa_comp_cw.only_line(lines, lambda line: line.endswith("pa_comp_input.spice"),
                                  "stepped input")
    lines[source] = f".include {include}"
    transient = pa_comp_cw.only_line(lines, lambda line: line.startswith("tran "), "tran")
    step = lines[transient].split()[1]
    stop = START + STEPS * CYCLES / plan.F0
    lines[transient:transient + 1] = ["save " + " ".join(saves),
                                      f"tran {step} {stop:.6g} {START - 2e-9:.4g}"]
    lines[0] = f"{lines[0]}, {FIRST_DBM} to {levels()[-1]} dBm"
    return "\n".join(lines) + "\n"


def step_stress(devices, plot):
    """Available input, peaks over the whole step, settling and enable ripple of every step."""
    t = plot[plot.scale]
    if t[-1] < START + STEPS * CYCLES / plan.F0 - 2e-12:
        raise MeasurementError(f"the transient stops at {t[-1]:.4g} s, before the last step ends")
    steps = []
    for (start, stop), level in zip(step_windows(), levels()):
        quarter = (stop - start) / 4
        pin = available_dbm(abs(phasor(t, plot["v(src)"], plan.F0, start + quarter, stop)),
                            pa_comp.LOAD_OHMS)
        if abs(pin - level) > LEVEL_TOLERANCE_DB:
            raise MeasurementError(f"the step at {level} dBm makes {pin:.3f} dBm available")

        full = peaks(devices, plot, (t >= start) & (t < stop))
        third = peaks(devices, plot, (t >= start + 2 * quarter) & (t < start + 3 * quarter))
        last = peaks(devices, plot, (t >= start + 3 * quarter) & (t < stop))
        worst = max(pa_comp.worst_within(full.vds)[1], pa_comp.worst_within(full.vgd)[1])
        late = max(pa_comp.worst_within(last.vds)[1], pa_comp.worst_within(last.vgd)[1])
        before = max(pa_comp.worst_within(third.vds)[1], pa_comp.worst_within(third.vgd)[1])

        settled = (t >= start + quarter) & (t < stop)
        ripple = max(np.ptp(plot[name][settled]) for name in pa_comp.ENABLES)
        steps.append(Step(level, pin, full.vds, full.vgd, abs(late - before), worst - late,
                          float(ripple)))
    return steps


def first_over(steps, limit=LIMIT_V):
    """Index, kind, device and peak of the first step whose RF path passes the limit."""
    for index, step in enumerate(steps):
        worst = [("vds", *pa_comp.worst_within(step.vds)),
                 ("vgd", *pa_comp.worst_within(step.vgd))]
        over = [item for item in worst if item[2] > limit]
        if over:
            return (index, *max(over, key=lambda item: item[2]))
    return None


def abs_max_index(steps, limit=LIMIT_V):
    found = first_over(steps, limit)
    if found is None:
        raise MeasurementError(f"no RF-path device passes {limit} V up to {steps[-1].level_dbm} "
                               "dBm; the grid must reach higher")
    if found[0] == 0:
        raise MeasurementError(f"{found[2]} passes {limit} V at the first step, "
                               f"{steps[0].level_dbm} dBm; the grid must start lower")
    decisive = steps[:found[0] + 1]
    drift = max(step.drift_v for step in decisive)
    if drift > SETTLE_TOLERANCE_V:
        raise MeasurementError(f"the RF-path peak moves {drift * 1e3:.1f} mV between the last "
                               f"two quarters of a step, more than {SETTLE_TOLERANCE_V * 1e3:g} mV")
    return found[0] - 1, found


def print_steps(steps):
    for step in steps:
        rf_vds = pa_comp.worst_within(step.vds)
        rf_vgd = pa_comp.worst_within(step.vgd)
        _, rail_vds = whole_stress.worst_apart(step.vds)
        print(f"step {step.level_dbm:g} dBm: pin {step.pin_dbm:.3f} dBm, rf vds {rf_vds[1]:.4f} V, "
              f"rf vgd {rf_vgd[1]:.4f} V ({rf_vgd[0]}), rail vds {rail_vds[1]:.6f} V, "
              f"ripple {step.ripple_v * 1e3:.3f} mV, drift {step.drift_v * 1e3:.2f} mV, "
              f"overshoot {step.overshoot_v * 1e3:.2f} mV")


def main():
    try:
        folder, header, netlist, vdd = environment("SIGNOFF_VDD")
        vdd = float(vdd)
        include = folder / "abs_max_input.spice"
        write_input(include)

        devices = whole_stress.deck_devices(folder, deck(header, netlist, include, ["v(src)"]))
        saves = ["v(src)", "v(rfout)", *pa_comp.ENABLES, *whole_stress.node_saves(devices)]
        saves = list(dict.fromkeys(saves))
        run_ngspice(folder, "abs_max", deck(header, netlist, include, saves), ["pa_comp.raw"])
        steps = step_stress(devices, read_plot(folder / "pa_comp.raw", "tran"))
        print_steps(steps)
        index, (over, kind, device, value) = abs_max_index(steps)
    except (MeasurementError, OSError) as problem:
        print(f"abs_max: {problem}", file=sys.stderr)
        return 1

    safe = steps[index]
    rf_vds = pa_comp.worst_within(safe.vds)
    rf_vgd = pa_comp.worst_within(safe.vgd)
    _, rail_vds = whole_stress.worst_apart(safe.vds)
    _, rail_vgd = whole_stress.worst_apart(safe.vgd)
    decisive = steps[:over + 1]
    print(f"abs_max_drive_dbm = {safe.level_dbm:g}")
    print(f"abs_max_pin_dbm = {safe.pin_dbm:.4g}")
    print(f"vds_max_rf_v = {rf_vds[1]:.6f}")
    print(f"worst_vds_rf_device: {rf_vds[0]}")
    print(f"vgd_max_rf_v = {rf_vgd[1]:.6f}")
    print(f"worst_vgd_rf_device: {rf_vgd[0]}")
    print(f"margin_rf_mv = {(LIMIT_V - max(rf_vds[1], rf_vgd[1])) * 1e3:.4g}")
    print(f"first_over_dbm = {steps[over].level_dbm:g}")
    print(f"first_over_v = {value:.6f}")
    print(f"first_over_kind: {kind}")
    print(f"first_over_device: {device}")
    print(f"rail_vds_max_v = {rail_vds[1]:.6f}")
    print(f"rail_vds_device: {rail_vds[0]}")
    print(f"rail_vgd_max_v = {rail_vgd[1]:.6f}")
    print(f"rail_vgd_device: {rail_vgd[0]}")
    print(f"rail_above_vdd_mv = {(max(rail_vds[1], rail_vgd[1]) - vdd) * 1e3:.4g}")
    print(f"enable_ripple_mv = {safe.ripple_v * 1e3:.4g}")
    print(f"settle_drift_mv = {max(step.drift_v for step in decisive) * 1e3:.3g}")
    print(f"overshoot_mv = {max(step.overshoot_v for step in decisive) * 1e3:.3g}")
    print(f"devices = {len(devices)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
