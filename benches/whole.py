#!/usr/bin/env python3
"""Whole-circuit trim run: the top level with every segment enabled, then a search from reset."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice_run import BenchError, environment, run_ngspice  # noqa: E402
from squall_meas import (MeasurementError, average, error_db, phasor, power_dbm,  # noqa: E402
                         read_plot, target_dbm, tgt_volts)

ROOT = Path(__file__).resolve().parents[1]
F0 = 2.4e9
LOAD_OHMS = 50.0

# nominal drive: the input P1dB of pa_comp at tt, one number for every corner
DRIVE_DBM = -9.4
# detector tap ratio, measured once at tt by the detcmp bench
K_TAP = 0.3265
# The detector trips 0.2 to 1.2 dB below the square-law target over the corners, and the floor
# search ends up to one code step lower still, so the target's formula sets the trip 1.4 dB
# above the target. The error then spreads about evenly either side of the target.
TRIP_OFFSET_DB = 1.4
TGTREF = 0.9
BACKOFF_DB = 3.0

CLOCK = 40e-9
RESET_RELEASE = 5e-9
START_RISE = 6e-9
# the first clock edge after START_RISE samples it, and done follows 16 clocks later
START_EDGE = 10e-9
DONE_EXPECTED = START_EDGE + 16 * CLOCK
# The last bit can change the code at done, so the output is read a trial's settling time
# (the 90 ns row of code_step) and more after done. 40 ns left the output still moving by
# 0.28 dB at ss_cold when it was read.
SETTLE = 100e-9
# the last two windows must agree within this, or the output was read before it settled
FINAL_AGREE_DB = 0.1
WINDOW = 36 / F0

# the top run starts from the operating point with every enable high, so only the RF
# envelope has to build up; in the clean-clone sign-off run of commit 83d6deb it was within
# 0.002 dB of its level after 55 ns at ss_cold and 50 ns at ss_hot, and after 30 ns at most at
# the other corners and samples
TOP_STOP = 100e-9
# two windows that must agree before the top level is taken
TOP_AGREE_DB = 0.05

# 10 ps is 42 points an RF cycle; the top level and the search share it. At 20 ps the output
# network's tanks read 0.13 dB low at ss_cold (search decks by hand, the message of commit
# 83d6deb). At 5 ps (tt, xmu 0.498) the top level read 0.035 dB and code 8 0.03 dB higher, and
# the search stopped at its first strobe with the timestep too small in the comparator.
STEP = 10e-12
# The logic's XSPICE devices make ngspice lower trtol to 1 unless xtrtol is set, and the
# search then took about three times the steps of the same run at trtol 20, at a step that
# rose and fell with the clock edges. With xtrtol the search's steps are held by STEP, as the
# top run's are.
XTRTOL = 20
# Pure trapezoidal integration (xmu 0.5) leaves a stiff mode undamped. On the dummy channel (DS)
# of each off switch such a mode, once started, rings from one time point to the next through
# the pull-down's nonlinear conduction: DS's mean rises from 2 to 54 mV, the dummies' loading of
# the gate feed changes and the output rises by 0.4 dB at code 8 and 1 dB at code 0 (tt, about
# 100 ns into a run at 10 ps, sooner at 5 ps). At xmu 0.498 trapezoidal integration takes 0.2 %
# of backward Euler, which damps that mode by 0.8 % a step (its current is multiplied by
# -xmu / (1 - xmu) each step) and the RF by about 0.03 dB. Code 8's settled level at tt, on the
# sign-off netlists: trapezoidal at 10 ps, ringing, 9.16 dBm; Gear at 20, 10 and 5 ps 8.06, 8.70
# and 8.81 dBm (decks by hand, code 8 held to 330 ns); xmu 0.498 at 10 ps 8.78 dBm (code_step).
# model.py uses the same value.
XMU = 0.498

INCLUDES = ["design/lines.spice", "design/pa_cell.spice", "design/omatch.spice",
            "design/squall_analog.spice"]
ENABLES = " ".join(f"en{k}" for k in range(16))


def emf_peak(dbm):
    return 2 * (2 * LOAD_OHMS * 10 ** ((dbm - 30) / 10)) ** 0.5


def common(title, header, netlist, tgt, phase_deg=0.0):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / name}" for name in INCLUDES]
    # trtol 20 takes 40 % fewer steps than the default of 7 and moves the output by 0.04 dB
    lines += ["", f".options klu trtol=20 xmu={XMU}", "",
              "* supplies and references, on from the operating point",
              "vdd vdd 0 {vdd}",
              "iref vdd iref 20u",
              f"vtgtref tgtref 0 {TGTREF}",
              f"vtgt tgt_src 0 {tgt:.6f}",
              "rtgt tgt_src tgt 100", "",
              "* 50 ohm port at the nominal drive, 50 ohm load",
              f"vsrc src 0 sin(0 {emf_peak(DRIVE_DBM):.6f} {F0:.6g} 0 0 {phase_deg:g})",
              "rsrc src rfin 50",
              "rload rfout 0 50", "",
              "xdut rfin rfout iref tgt tgtref " + ENABLES,
              "+ cmpclk cmp vdd 0 0 squall_analog", ""]
    return lines


def control(saves, stop):
    return [".control",
            "set filetype=binary",
            "save " + " ".join(saves),
            f"set xtrtol={XTRTOL}",
            f"tran {STEP:.3g} {stop:.6g}",
            "write whole.raw",
            ".endc",
            ".end", ""]


def top_deck(header, netlist, phase_deg=0.0):
    lines = common("whole: every segment enabled", header, netlist, TGTREF, phase_deg)
    lines += ["* code 15 held by the enables, comparator idle"]
    lines += [f"ven{k} en{k} 0 {{vdd}}" for k in range(16)]
    lines += ["vcmpclk cmpclk 0 0", ""]
    return "\n".join(lines + control(["v(rfout)"], TOP_STOP))


def search_deck(header, netlist, cosim, tgt, stop, phase_deg=0.0):
    lines = common("whole: search from reset", header, netlist, tgt, phase_deg)
    lines += [f".include {cosim}", "",
              "* logic inputs with real edges",
              f"vclk clk 0 pulse(0 {{vdd}} 10n 200p 200p {CLOCK / 2 - 200e-12:.4g} {CLOCK:.4g})",
              f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.4g} 0 {RESET_RELEASE + 200e-12:.4g} {{vdd}})",
              f"vstart start 0 pwl(0 0 {START_RISE:.4g} 0 {START_RISE + 200e-12:.4g} {{vdd}})",
              "vmanual manual 0 0",
              "vcode_in code_in 0 0", "",
              "xlogic clk rst_n start manual code_in code_in code_in code_in cmp",
              "+ code3 code2 code1 code0 " + " ".join(f"en{k}" for k in range(15, -1, -1)),
              "+ cmpclk done sar_ctrl_cosim", ""]
    saves = ["v(rfout)", "v(tgt)", "v(done)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]
    return "\n".join(lines + control(saves, stop))


def cosim_copy(folder):
    """The logic's ngspice wrapper with its image linked into the run folder.

    ngspice lowers the case of sim_args paths, so the image is given by a short
    lower-case relative name.
    """
    image = ROOT / "build" / "logic" / "sar_ctrl_cosim.vvp"
    if not image.is_file():
        raise BenchError(f"{image} is missing; run make logic")
    link = folder / "sar_ctrl_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)
    text = (ROOT / "logic" / "sar_ctrl_cosim.spice").read_text()
    original = '"$ROOT/build/logic/sar_ctrl_cosim.vvp"'
    if original not in text:
        raise BenchError("logic/sar_ctrl_cosim.spice no longer names the image as expected")
    copy = folder / "sar_ctrl_cosim.spice"
    copy.write_text(text.replace(original, '"./sar_ctrl_cosim.vvp"'))
    return copy


def output_dbm(plot, windows_back=0):
    """Output power in a window of WINDOW, the given number of windows before the run's end."""
    t = plot[plot.scale]
    end = t[-1] - windows_back * WINDOW
    return power_dbm(abs(phasor(t, plot["v(rfout)"], F0, end - WINDOW, end)), LOAD_OHMS)


def level_at(plot, name, when):
    t = plot[plot.scale]
    if not t[0] <= when <= t[-1]:
        raise MeasurementError(f"{when:.4g} s lies outside the run")
    return float(plot[name][t <= when][-1])


def read_code(plot, when, vdd):
    bits = [level_at(plot, f"v(code{k})", when) for k in (3, 2, 1, 0)]
    for bit in bits:
        if 0.1 * vdd < bit < 0.9 * vdd:
            raise MeasurementError(f"a code bit sits at {bit:.3f} V, not at a rail")
    return sum((1 << (3 - k)) for k, bit in enumerate(bits) if bit > vdd / 2)


def done_time(plot, vdd):
    t, done = plot[plot.scale], plot["v(done)"]
    high = (done > vdd / 2) & (t > START_EDGE)
    if not high.any():
        raise MeasurementError("done never rose")
    return float(t[high][0])


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--backoff-db", type=float, default=BACKOFF_DB,
                        help="target below the top level (default %(default)s dB)")
    parser.add_argument("--phase-deg", type=float, default=0.0,
                        help="RF source phase, to move the strobes against the RF (default 0)")
    return parser.parse_args()


def main():
    options = arguments()
    try:
        folder, header, netlist, vdd = environment("SIGNOFF_VDD")
        vdd = float(vdd)
        cosim = cosim_copy(folder)

        # top level with every segment enabled
        run_ngspice(folder, "top", top_deck(header, netlist, options.phase_deg), ["whole.raw"])
        (folder / "whole.raw").rename(folder / "top.raw")
        plot = read_plot(folder / "top.raw", "tran")
        top = output_dbm(plot)
        earlier = output_dbm(plot, 1)
        if abs(top - earlier) > TOP_AGREE_DB:
            raise MeasurementError(f"the top level moved {top - earlier:.3f} dB between its last "
                                   "two windows")

        # search from reset with the target below the top level
        tgt = tgt_volts(top - options.backoff_db, K_TAP, TGTREF, offset_db=TRIP_OFFSET_DB)
        stop = DONE_EXPECTED + SETTLE + WINDOW
        run_ngspice(folder, "search",
                    search_deck(header, netlist, cosim, tgt, stop, options.phase_deg),
                    ["whole.raw"])
        plot = read_plot(folder / "whole.raw", "tran")
        done = done_time(plot, vdd)
        code = read_code(plot, plot[plot.scale][-1], vdd)
        pout = output_dbm(plot)
        drift = pout - output_dbm(plot, 1)
        if abs(drift) > FINAL_AGREE_DB:
            raise MeasurementError(f"the output moved {drift:.3f} dB between its last two windows "
                                   "after done, so it had not settled")
        # TGT carries RF ripple from the detector's bias resistors, so it is averaged over
        # whole RF cycles before done rather than sampled
        pin_tgt = average(plot[plot.scale], plot["v(tgt)"], done - WINDOW, done)
        target = target_dbm(pin_tgt, K_TAP, TGTREF, offset_db=TRIP_OFFSET_DB)
        error = error_db(pout, target)
    except (MeasurementError, OSError) as problem:
        print(f"whole: {problem}", file=sys.stderr)
        return 1

    print(f"top_dbm = {top:.5g}")
    print(f"tgt_v = {pin_tgt:.5g}")
    print(f"target_dbm = {target:.5g}")
    print(f"code = {code}")
    print(f"done_ns = {(done - START_EDGE) * 1e9:.5g}")
    print(f"pout_dbm = {pout:.5g}")
    print(f"settle_db = {drift:.5g}")
    print(f"err_db = {error:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
