#!/usr/bin/env python3
"""Envelope model bench: transistor runs at the corner fit pa_env, which then runs the search."""
import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice_run import BenchError, environment, run_ngspice  # noqa: E402
from squall_meas import (MeasurementError, available_dbm, average, compression_point,  # noqa: E402
                         error_db, phasor, power_dbm, read_plot, tgt_volts, vpeak_from_dbm,
                         worst_error_db)
from squall_meas import envelope_model as law  # noqa: E402
import stepped_input  # noqa: E402
from whole import (DRIVE_DBM, INCLUDES, K_TAP, TGTREF, TRIP_OFFSET_DB, XMU,  # noqa: E402
                   cosim_copy)

ROOT = Path(__file__).resolve().parents[1]
F0 = 2.4e9
PERIOD = 1 / F0
LOAD_OHMS = 50.0

# stepped input of the power runs
FIRST_DBM = -32
LAST_DBM = -2
STEP_CYCLES = 10
SETTLE_CYCLES = 4
STEP_START = 10e-9
STEP_CODES = (15, 11, 7)
HARMONIC_ORDERS = (2, 3)
# a fit that misses the transistors by more than this is not a model of them
FIT_LIMIT_DB = 1.0
HARMONIC_POINTS = 12

# detector runs: three targets over the corner's own top 6 dB and a little below, amplitudes
# around each trip
DET_TARGETS_BELOW_TOP_DB = (7.0, 3.5, 0.0)
DET_OFFSETS_DB = (-3.0, -1.5, 0.0, 1.5, 4.0, 9.0)
# the load node and the second filter section load each other, so the detector's slow pole is
# about 10 ns at tt and 12 ns at ss_cold, not the 3 ns of each section alone
DET_STEP = 70e-9
DET_LEAD = 150e-9
DET_WINDOW = 24 * PERIOD


def enables(code):
    return [f"ven{k} en{k} 0 {{vdd}}" if k <= code else f"ven{k} en{k} 0 0" for k in range(16)]


def alter_enables(code):
    return [f"alter ven{k} dc = {'$&vdd_level' if k <= code else '0'}" for k in range(16)]


def analog_top(title, header, netlist, source):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / name}" for name in INCLUDES]
    # only the detector's bias depends on V(TGT) here
    tgt = tgt_volts(10.0, K_TAP, TGTREF)
    # xmu as in the whole bench: the stepped runs at codes 11 and 7 have off switches, whose
    # dummy channels ring under pure trapezoidal integration
    lines += ["", f".options klu trtol=20 xmu={XMU}", "",
              "vdd vdd 0 {vdd}",
              "iref vdd iref 20u",
              f"vtgtref tgtref 0 {TGTREF}",
              f"vtgt tgt_src 0 {tgt:.6f}",
              "rtgt tgt_src tgt 100",
              "vcmpclk cmpclk 0 0", ""]
    lines += source
    lines += ["rsrc src rfin 50", "rload rfout 0 50", ""]
    lines += enables(15)
    lines += ["", "xdut rfin rfout iref tgt tgtref " + " ".join(f"en{k}" for k in range(16)),
              "+ cmpclk cmp vdd 0 0 squall_analog", ""]
    return lines


def gain_deck(header, netlist, vdd):
    lines = analog_top("model: small-signal gain at every code", header, netlist,
                       ["vsrc src 0 dc 0 ac 2"])
    lines += [".control", "set filetype=binary", f"let vdd_level = {vdd}", "save v(rfout)"]
    for code in range(15, -1, -1):
        lines += alter_enables(code)
        lines += ["ac lin 1 2.4e9 2.4e9", f"write gain{code}.raw v(rfout)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def step_levels():
    return [float(dbm) for dbm in range(FIRST_DBM, LAST_DBM + 1)]


def step_envelope():
    return stepped_input.envelope(step_levels(), STEP_CYCLES, STEP_START)


def step_stop():
    return STEP_START + len(step_levels()) * STEP_CYCLES * PERIOD


def step_deck(header, netlist, vdd, codes=STEP_CODES):
    pwl = " ".join(f"{t:.6e} {v:.6e}" for t, v in step_envelope())
    source = [f"venv env 0 pwl({pwl})",
              f"bsrc src 0 v = v(env) * sin(2 * {math.pi:.15f} * {F0:.6g} * time)"]
    lines = analog_top("model: stepped input at a few codes", header, netlist, source)
    lines += [".control", "set filetype=binary", f"let vdd_level = {vdd}",
              "save v(src) v(rfout)"]
    for code in codes:
        lines += alter_enables(code)
        lines += [f"tran 10p {step_stop() + 1e-9:.6e} 0 10p",
                  f"write step{code}.raw v(src) v(rfout)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def det_plan(targets_dbm):
    """(start, stop, tgt volts, rf amplitude at RFOUT, measured) of each detector step.

    Each target begins with a longer step that is not measured, because the detector's bias
    takes tens of nanoseconds to follow a jump of V(TGT) at the slow corners.
    """
    plan, t = [], 0.0
    for target in targets_dbm:
        tgt = tgt_volts(target, K_TAP, TGTREF, offset_db=TRIP_OFFSET_DB)
        amplitudes = [vpeak_from_dbm(target + TRIP_OFFSET_DB + offset, LOAD_OHMS)
                      for offset in DET_OFFSETS_DB]
        plan.append((t, t + DET_LEAD, tgt, amplitudes[0], False))
        t += DET_LEAD
        for amplitude in amplitudes:
            plan.append((t, t + DET_STEP, tgt, amplitude, True))
            t += DET_STEP
    return plan


def det_deck(header, netlist, targets_dbm):
    tgt_points, rf_points = [], []
    for t0, t1, tgt, amplitude, _ in det_plan(targets_dbm):
        tgt_points += [(t0, tgt), (t1 - 0.2e-9, tgt)]
        # the rf port sees the detector's tap through a 25 ohm source, as at RFOUT
        rf_points += [(t0, 2 * amplitude), (t1 - 0.2e-9, 2 * amplitude)]
    stop = det_plan(targets_dbm)[-1][1]
    tgt_pwl = " ".join(f"{t:.6e} {v:.6f}" for t, v in tgt_points)
    rf_pwl = " ".join(f"{t:.6e} {v:.6f}" for t, v in rf_points)
    lines = ["model: detector transfer", f".include {header}", f".include {netlist}", "",
             "vdd vdd 0 {vdd}",
             f"vtgtref tgtref 0 {TGTREF}",
             f"vtgt tgt_src 0 pwl({tgt_pwl})",
             "rtgt tgt_src tgt 100",
             f"venv env 0 pwl({rf_pwl})",
             f"bsrc src 0 v = v(env) * sin(2 * {math.pi:.15f} * {F0:.6g} * time)",
             "rsrc src rfout 50", "rterm rfout 0 50", "",
             "* comparator idle, as after a search",
             "vclk clk_src 0 0",
             "xclkbuf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2",
             "xdet rfout tgt tgtref detp detn vdd 0 det",
             "xcmp detp detn clk cmpo vdd 0 cmp",
             "xload cmpo 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_1", "",
             ".control", "set filetype=binary", "save v(rfout) v(tgt) v(detp) v(detn)",
             f"tran 10p {stop:.6e} 0 10p", "write det.raw v(rfout) v(tgt) v(detp) v(detn)",
             ".endc", ".end", ""]
    return "\n".join(lines)


# transistor measurements

def read_gains(folder):
    gains = {}
    for code in range(16):
        plot = read_plot(folder / f"gain{code}.raw", "ac")
        gains[code] = complex(plot["v(rfout)"][0])
    return gains


def read_steps(folder, code):
    plot = read_plot(folder / f"step{code}.raw", "tran")
    t = plot[plot.scale]
    if t[-1] < step_stop() - 2e-12:
        raise MeasurementError(f"the stepped run at code {code} stops at {t[-1]:.4g} s")
    pin, vout, phase, harmonic = [], [], [], []
    for k in range(len(step_levels())):
        start = STEP_START + k * STEP_CYCLES * PERIOD
        settled, stop = start + SETTLE_CYCLES * PERIOD, start + STEP_CYCLES * PERIOD
        source = phasor(t, plot["v(src)"], F0, settled, stop)
        output = phasor(t, plot["v(rfout)"], F0, settled, stop)
        # the 10 ps step gives H3 about 14 points a period, which the phasor's exact
        # integral of the piecewise-linear curve takes within a few percent
        harmonics = [phasor(t, plot["v(rfout)"], order * F0, settled, stop,
                            minimum_points=HARMONIC_POINTS) for order in HARMONIC_ORDERS]
        pin.append(available_dbm(abs(source), LOAD_OHMS))
        vout.append(abs(output))
        phase.append(math.degrees(np.angle(output / source)))
        harmonic.append(law.harmonic_ratio(output, harmonics))
    return (np.array(pin), np.array(vout), np.unwrap(np.radians(phase)), np.array(harmonic))


def read_det(folder, targets_dbm):
    plot = read_plot(folder / "det.raw", "tran")
    t = plot[plot.scale]
    rows = []
    for _, end, _, _, measured in det_plan(targets_dbm):
        if not measured:
            continue
        stop = end - 0.5e-9
        start = stop - DET_WINDOW
        amplitude = abs(phasor(t, plot["v(rfout)"], F0, start, stop))
        tgt = average(t, plot["v(tgt)"], start, stop)
        diff = plot["v(detp)"] - plot["v(detn)"]
        settled = average(t, diff, start, stop)
        earlier = average(t, diff, start - DET_WINDOW, start)
        rows.append((tgt, amplitude, settled, settled - earlier))
    return rows



# model runs

SEARCH_CLOCK = 40e-9
SLOT_CLOCKS = 20
# the start edge is sampled by the first clock edge after it, done follows 16 clocks later
DONE_CLOCKS = 17
TARGET_GRID_DB = 0.1
RECORD_GRID_DB = 0.02
SPAN_DB = 6.0
LEVEL_TIME = 1e-9


def compile_model(folder):
    source = ROOT / "model" / "pa_env.va"
    image = folder / "pa_env.osdi"
    image.unlink(missing_ok=True)
    result = subprocess.run(["openvaf", str(source), "-o", str(image)], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "openvaf.log").write_text(result.stdout)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"openvaf failed on {source}, see openvaf.log")


def model_card(fit, detector, phase, harmonic, vdd):
    values = {f"gain_db_{code}": gain for code, gain in enumerate(fit.gain_db)}
    values.update({f"vsat_{code}": fit.vsat[code] for code in law.STEPPED_CODES})
    values.update({f"harm_{code}": harmonic[code] for code in law.STEPPED_CODES})
    values.update(expansion=fit.expansion, a_half=fit.a_half, smooth=fit.smooth,
                  pm_expansion_deg=phase.pm_expansion_deg,
                  pm_compression_deg=phase.pm_compression_deg,
                  k_det=detector.k_det, a_det=detector.a_det, v_off=detector.v_off,
                  vlogic=vdd, v_mid=vdd / 2)
    body = "\n".join(f"+ {name}={value:.6g}" for name, value in values.items())
    return values, f".model pa_env_fit pa_env\n{body}\n"


def model_head(title, card, vdd):
    return [title, f".param vdd={vdd}", card,
            ".control", "pre_osdi pa_env.osdi", ".endc", ""]


def bit_sources(codes_in_time):
    """PWL code bits for (time, code) pairs, each code held until the next."""
    lines = []
    for bit in range(4):
        points = []
        for k, (t, code) in enumerate(codes_in_time):
            level = "{vdd}" if code >> bit & 1 else "0"
            points += [f"{t + (10e-12 if k else 0):.6e} {level}"]
            if k + 1 < len(codes_in_time):
                points += [f"{codes_in_time[k + 1][0]:.6e} {level}"]
        lines.append(f"vc{bit} c{bit} 0 pwl({' '.join(points)})")
    return lines


def levels_deck(card, vdd, segments):
    """pa_env held at each (code, input amplitude) of segments for LEVEL_TIME."""
    schedule = [(k * LEVEL_TIME, code) for k, (code, _) in enumerate(segments)]
    a_points = []
    for k, (_, a) in enumerate(segments):
        t = k * LEVEL_TIME
        a_points += [f"{t + (10e-12 if k else 0):.6e} {a:.6e}", f"{t + LEVEL_TIME:.6e} {a:.6e}"]
    stop = len(segments) * LEVEL_TIME
    lines = model_head("model: levels of pa_env", card, vdd)
    lines += bit_sources(schedule)
    lines += [f"vin in 0 pwl({' '.join(a_points)})",
              f"vtgt tgt 0 {TGTREF + 0.4}", f"vtgtref tgtref 0 {TGTREF}",
              "n1 in c3 c2 c1 c0 tgt tgtref out pm detp detn 0 pa_env_fit", "",
              ".control", "set filetype=binary",
              f"tran 10p {stop:.6e} 0 50p", "write levels.raw v(out) v(pm) v(in)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def sample(plot, name, when):
    t = plot[plot.scale]
    if not t[0] <= when <= t[-1]:
        raise MeasurementError(f"{when:.4g} s lies outside the model run")
    return float(np.interp(when, t, plot[name]))


def read_levels(folder, count):
    """Output amplitude and AM-PM in the middle of each of count segments."""
    plot = read_plot(folder / "levels.raw", "tran")
    middles = [(k + 0.5) * LEVEL_TIME for k in range(count)]
    return (np.array([sample(plot, "v(out)", t) for t in middles]),
            np.array([sample(plot, "v(pm)", t) for t in middles]))


def dbm_of(vout):
    return power_dbm(float(vout), LOAD_OHMS)


def targets(levels_dbm, grid_db=TARGET_GRID_DB):
    """Targets over the top SPAN_DB: a grid, both ends, and the middle of every code step."""
    top = levels_dbm[15]
    chosen = list(np.arange(top - SPAN_DB, top, grid_db)) + [top]
    for code in range(15):
        low, high = levels_dbm[code] - TRIP_OFFSET_DB, levels_dbm[code + 1] - TRIP_OFFSET_DB
        middle = (low + high) / 2
        if top - SPAN_DB <= middle <= top:
            chosen.append(middle)
    return sorted(set(round(value, 6) for value in chosen))


def search_deck(card, vdd, a_nominal, cosim, target_list):
    slot = SLOT_CLOCKS * SEARCH_CLOCK
    tgt_points, start_points = [], []
    for k, target in enumerate(target_list):
        t0 = k * slot
        tgt = tgt_volts(target, K_TAP, TGTREF, offset_db=TRIP_OFFSET_DB)
        tgt_points += [f"{t0 + (10e-12 if k else 0):.6e} {tgt:.6f}", f"{t0 + slot:.6e} {tgt:.6f}"]
        rise, fall = t0 + 6e-9, t0 + (SLOT_CLOCKS - 2) * SEARCH_CLOCK
        start_points += [f"{rise:.6e} 0", f"{rise + 200e-12:.6e} {{vdd}}",
                         f"{fall:.6e} {{vdd}}", f"{fall + 200e-12:.6e} 0"]
    stop = len(target_list) * slot
    lines = model_head("model: search over the top 6 dB", card, vdd)
    lines += [f".include {cosim}", "",
              f"vin in 0 {a_nominal:.6e}",
              f"vtgt tgt 0 pwl({' '.join(tgt_points)})",
              f"vtgtref tgtref 0 {TGTREF}",
              "n1 in c3 c2 c1 c0 tgt tgtref out pm detp detn 0 pa_env_fit", "",
              "* comparator: the sign of V(DETP) - V(DETN), taken at each rising edge of cmpclk",
              "aabove [%vd(detp detn)] [above_d] above_bridge",
              ".model above_bridge adc_bridge(in_low=0 in_high=0 rise_delay=10p fall_delay=10p)",
              "astrobe [cmpclk] [cmpclk_d] strobe_bridge",
              ".model strobe_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p "
              "fall_delay=10p)",
              "alatch above_d cmpclk_d NULL NULL cmp_d cmpn_d latch",
              ".model latch d_dff(clk_delay=100p set_delay=100p reset_delay=100p ic=0 "
              "rise_delay=100p fall_delay=100p)",
              "acmp [cmp_d] [cmp] cmp_bridge",
              ".model cmp_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)", "",
              "* logic inputs",
              f"vclk clk 0 pulse(0 {{vdd}} 10n 200p 200p {SEARCH_CLOCK / 2 - 200e-12:.4g} "
              f"{SEARCH_CLOCK:.4g})",
              "vrst rst_n 0 pwl(0 0 5n 0 5.2n {vdd})",
              f"vstart start 0 pwl(0 0 {' '.join(start_points)})",
              "vmanual manual 0 0", "vcode_in code_in 0 0", "",
              "xlogic clk rst_n start manual code_in code_in code_in code_in cmp",
              "+ c3 c2 c1 c0 " + " ".join(f"en{k}" for k in range(15, -1, -1)),
              "+ cmpclk done sar_ctrl_cosim", "",
              ".control", "set filetype=binary",
              "save v(out) v(done) v(tgt) v(c3) v(c2) v(c1) v(c0)",
              f"tran 100p {stop:.6e} 0 1n", "write search.raw",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_searches(folder, target_list, vdd):
    """(code, pout_dbm) after each search, checking done at its expected clock."""
    plot = read_plot(folder / "search.raw", "tran")
    t = plot[plot.scale]
    slot = SLOT_CLOCKS * SEARCH_CLOCK
    results = []
    for k, _ in enumerate(target_list):
        # the first clock edge after the start rise is at 10 ns into the slot
        done_at = k * slot + 10e-9 + (DONE_CLOCKS - 1) * SEARCH_CLOCK
        before = sample(plot, "v(done)", done_at - SEARCH_CLOCK / 2)
        after = sample(plot, "v(done)", done_at + SEARCH_CLOCK / 2)
        if before > vdd / 2 or after < vdd / 2:
            raise MeasurementError(f"search {k}: done is not low before and high after "
                                   f"{done_at:.4g} s")
        when = done_at + SEARCH_CLOCK / 2
        bits = [sample(plot, f"v(c{bit})", when) for bit in range(4)]
        if any(0.1 * vdd < bit < 0.9 * vdd for bit in bits):
            raise MeasurementError(f"search {k}: a code bit sits between the rails")
        code = sum(1 << bit for bit, level in enumerate(bits) if level > vdd / 2)
        results.append((code, dbm_of(sample(plot, "v(out)", when))))
    if t[-1] < len(target_list) * slot - 1e-9:
        raise MeasurementError("the search run stops early")
    return results


def record(folder, card, vdd, levels_dbm, pin, target_list, results, errors):
    """AM-AM and AM-PM of the model at every code, and the trim error at every target."""
    segments = [(code, a) for code in range(16) for a in amplitude_of(pin)]
    run_ngspice(folder, "levels", levels_deck(card, vdd, segments), ["levels.raw"])
    out, pm = read_levels(folder, len(segments))
    rows = ["code,pin_dbm,pout_dbm,gain_db,phase_deg"]
    for k, (code, _) in enumerate(segments):
        p_in = pin[k % len(pin)]
        p_out = dbm_of(out[k])
        rows.append(f"{code},{p_in:.3f},{p_out:.4f},{p_out - p_in:.4f},{pm[k]:.4f}")
    (folder / "am_am_pm.csv").write_text("\n".join(rows) + "\n")
    rows = ["target_dbm,code,pout_dbm,error_db"]
    rows += [f"{target:.4f},{code},{pout:.4f},{error:.4f}"
             for target, (code, pout), error in zip(target_list, results, errors)]
    (folder / "trim_grid.csv").write_text("\n".join(rows) + "\n")
    rows = ["code,pout_dbm"] + [f"{code},{level:.4f}" for code, level in enumerate(levels_dbm)]
    (folder / "levels.csv").write_text("\n".join(rows) + "\n")
    (folder / "source.txt").write_text(source_state() + "\n")


def source_state():
    """The commit that the run was made on, and whether the tree differed from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    if head.returncode != 0:
        return "not a git checkout"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", action="store_true",
                        help=f"targets every {RECORD_GRID_DB} dB, and the model's AM-AM and "
                             "AM-PM at every code, written as CSV into the run folder")
    return parser.parse_args()


def main():
    options = arguments()
    try:
        folder, header, netlist, vdd = environment("SIGNOFF_VDD", "SIGNOFF_CORNER")[:4]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(vdd)
        compile_model(folder)
        cosim = cosim_copy(folder)

        # transistor runs at the corner
        run_ngspice(folder, "gain", gain_deck(header, netlist, vdd),
                    [f"gain{code}.raw" for code in range(16)])
        gains = read_gains(folder)
        run_ngspice(folder, "step", step_deck(header, netlist, vdd),
                    [f"step{code}.raw" for code in STEP_CODES])
        measured = {code: read_steps(folder, code) for code in STEP_CODES}
        top = top_level(*measured[15][:2])
        det_targets = [top - below for below in DET_TARGETS_BELOW_TOP_DB]
        run_ngspice(folder, "det", det_deck(header, netlist, det_targets), ["det.raw"])
        detector = law.fit_detector(read_det(folder, det_targets), TGTREF)

        # fit
        gain_db = [20 * math.log10(abs(gains[code])) for code in range(16)]
        amplitudes = {code: (amplitude_of(pin), vout)
                      for code, (pin, vout, _, _) in measured.items()}
        fit = law.fit_power(gain_db, amplitudes)
        if fit.worst_db > FIT_LIMIT_DB:
            raise MeasurementError(f"the amplitude law misses the stepped runs by "
                                   f"{fit.worst_db:.2f} dB")
        phase = law.fit_phase(fit, {code: (amplitude_of(pin), np.degrees(ph))
                                    for code, (pin, _, ph, _) in measured.items()})
        # the harmonics at the nominal drive, where every search runs
        harmonic = {code: float(np.interp(DRIVE_DBM, pin, ratio))
                    for code, (pin, _, _, ratio) in measured.items()}
        values, card = model_card(fit, detector, phase, harmonic, vdd)
        for name, value in values.items():
            print(f"pa_env {name} {value:.6g}")

        # transistor P1dB at the top code
        pin15, vout15, _, _ = measured[15]
        transistor = compression_point(pin15, [dbm_of(v) for v in vout15])

        # model levels at the nominal drive, then its stepped drive at the top code
        a_nominal = amplitude_of(np.array([DRIVE_DBM]))[0]
        segments = [(code, a_nominal) for code in range(16)]
        segments += [(15, a) for a in amplitude_of(pin15)]
        run_ngspice(folder, "levels", levels_deck(card, vdd, segments), ["levels.raw"])
        out, _ = read_levels(folder, len(segments))
        levels_dbm = [dbm_of(v) for v in out[:16]]
        model_p1db = compression_point(pin15, [dbm_of(v) for v in out[16:]])

        # search over the top 6 dB
        target_list = targets(levels_dbm, RECORD_GRID_DB if options.record else TARGET_GRID_DB)
        run_ngspice(folder, "search", search_deck(card, vdd, a_nominal, cosim, target_list),
                    ["search.raw"])
        results = read_searches(folder, target_list, vdd)
        errors = [error_db(pout, target) for (_, pout), target in zip(results, target_list)]
        for target, (code, pout), error in zip(target_list, results, errors):
            print(f"search target {target:.3f} dBm code {code} pout {pout:.3f} dBm "
                  f"error {error:.3f} dB")
        if options.record:
            record(folder, card, vdd, levels_dbm, pin15, target_list, results, errors)
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for code, level in enumerate(levels_dbm):
        print(f"level code {code} {level:.3f} dBm")
    print(f"corner {corner}: power fit rms {fit.rms_db:.3f} dB worst {fit.worst_db:.3f} dB, "
          f"detector trips within {detector.worst_db:.3f} dB, AM-PM rms {phase.rms_deg:.2f} deg")
    print(f"targets = {len(target_list)}")
    print(f"p1db_transistor_dbm = {transistor.p1db_out_dbm:.3f}")
    print(f"p1db_model_dbm = {model_p1db.p1db_out_dbm:.3f}")
    # the specification compares the two P1dB figures at tt alone
    if corner == "tt":
        print(f"p1db_delta_db = {abs(model_p1db.p1db_out_dbm - transistor.p1db_out_dbm):.3f}")
    print(f"err_max_db = {worst_error_db(errors):.3f}")
    return 0


def top_level(pin_dbm, vout):
    """Transistor output at the top code and the nominal drive, interpolated between steps."""
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    if not pin_dbm[0] < DRIVE_DBM < pin_dbm[-1]:
        raise MeasurementError(f"the stepped input does not span the nominal drive {DRIVE_DBM} dBm")
    return float(np.interp(DRIVE_DBM, pin_dbm, [dbm_of(v) for v in vout]))


def amplitude_of(pin_dbm):
    """Available peak amplitude from available power in dBm."""
    return np.sqrt(2 * LOAD_OHMS * 1e-3 * 10 ** (np.asarray(pin_dbm, dtype=float) / 10))


if __name__ == "__main__":
    sys.exit(main())
