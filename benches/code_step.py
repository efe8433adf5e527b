#!/usr/bin/env python3
"""Output settling after the two worst code steps of the search, at the nominal drive."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import whole  # noqa: E402
from spice_run import environment, run_ngspice  # noqa: E402
from squall_meas import MeasurementError, power_dbm, read_plot, settling  # noqa: E402

EDGE = 200e-12
# Code 0 is held from the operating point until code 8, the search's first trial. Its output
# was within 0.002 dB of its level after 32.5 ns at ss_hot and after 12.5 to 27.5 ns at the other
# corners (clean-clone sign-off run of commit 83bd822, 10 ps, xmu 0.498), so 80 ns stands in for
# the search's four clocks of code 0 (160 ns after the start edge at 10 ns) at half their cost.
FIRST_TRIAL = 80e-9


def strobe_wait(done, start_edge=whole.START_EDGE, clock=whole.CLOCK):
    """Time from a trial code to its strobe, from the search's timing in the whole bench.

    The four bits share the clocks from code 8 to done, and cmpclk rises half a clock before
    the end of each bit.
    """
    clocks_per_bit = ((done - start_edge) / clock - 4) / 4
    return (clocks_per_bit - 0.5) * clock


STROBE_WAIT = strobe_wait(whole.DONE_EXPECTED)

# each code is held long enough to show a settling time of up to about 120 ns, so that a
# slow circuit gives a figure against the 90 ns row rather than a failed bench
HOLD = 150e-9
STEPS = {"0_8": 1, "15_7": 3}


def schedule(hold=HOLD):
    """(time, code) of each code change, starting from code 0 at the operating point.

    Code 15 follows the settled code 8 rather than the operating point, so that its
    envelope need not build up from nothing.
    """
    return [(0.0, 0), (FIRST_TRIAL, 8), (FIRST_TRIAL + hold, 15), (FIRST_TRIAL + 2 * hold, 7)]


def stop_time(hold=HOLD):
    return FIRST_TRIAL + 3 * hold


def enable_source(k, schedule):
    """PWL source of en<k> that follows the codes of the schedule with EDGE-long ramps."""
    def level(code):
        return "{vdd}" if code >= k else "0"

    points = [f"0 {level(schedule[0][1])}"]
    for (when, code), (_, previous) in zip(schedule[1:], schedule):
        if (code >= k) != (previous >= k):
            points += [f"{when:.6g} {level(previous)}", f"{when + EDGE:.6g} {level(code)}"]
    return f"ven{k} en{k} 0 pwl({' '.join(points)})"


def deck(header, netlist, hold=HOLD, probes=()):
    lines = whole.common("code_step: code 0 to 8, then 15 to 7", header, netlist, whole.TGTREF)
    lines += ["* enables standing for the logic, comparator idle"]
    lines += [enable_source(k, schedule(hold)) for k in range(16)]
    lines += ["vcmpclk cmpclk 0 0", ""]
    return "\n".join(lines + whole.control(["v(rfout)", *probes], stop_time(hold)))


def edge_and_end(index, hold=HOLD):
    """Mid-point of the code edge that starts step `index`, and the end of its hold."""
    changes = schedule(hold)
    edge = changes[index][0] + 0.5 * EDGE
    end = changes[index + 1][0] if index + 1 < len(changes) else stop_time(hold)
    return edge, end


def measure(plot, hold=HOLD):
    t, output = plot[plot.scale], plot["v(rfout)"]
    results = {}
    for name, index in STEPS.items():
        edge, end = edge_and_end(index, hold)
        if index > 1:
            # the code before the step must itself have settled
            before, _ = edge_and_end(index - 1, hold)
            settling(t, output, whole.F0, before, edge - 0.5 * EDGE, STROBE_WAIT)
        results[name] = settling(t, output, whole.F0, edge, end, STROBE_WAIT)
    return results


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--hold-ns", type=float, default=HOLD * 1e9,
                        help="time each code is held (default %(default)g ns)")
    parser.add_argument("--probe", action="append", default=[],
                        help="another vector to save, for reading the waveforms")
    return parser.parse_args()


def main():
    options = arguments()
    try:
        hold = options.hold_ns * 1e-9
        folder, header, netlist = environment()
        run_ngspice(folder, "code_step", deck(header, netlist, hold, options.probe), ["whole.raw"])
        raw = folder / "code_step.raw"
        (folder / "whole.raw").rename(raw)
        results = measure(read_plot(raw, "tran"), hold)
    except (MeasurementError, OSError) as problem:
        print(f"code_step: {problem}", file=sys.stderr)
        return 1

    for name, result in results.items():
        code = name.split("_")[1]
        pout = power_dbm(10 ** (result.settled_db / 20), whole.LOAD_OHMS)
        print(f"pout_code{code}_dbm = {pout:.5g}")
        print(f"settle_{name}_ns = {result.settle_time * 1e9:.4g}")
        print(f"strobe_err_{name}_db = {result.strobe_error_db:.4g}")
        print(f"hold_drift_{name}_db = {result.drift_db:.3g}")
    worst = max(result.settle_time for result in results.values())
    print(f"settle_ns = {worst * 1e9:.4g}")
    print(f"strobe_wait: {STROBE_WAIT * 1e9:g} ns after the code edge")
    return 0


if __name__ == "__main__":
    sys.exit(main())
