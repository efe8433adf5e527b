#!/usr/bin/env python3
"""pa_comp's stepped figures against CW runs of the same circuit at one corner."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pa_comp  # noqa: E402
import stepped_input as plan  # noqa: E402
from spice_run import BenchError, environment, run_ngspice  # noqa: E402
from squall_meas import (MeasurementError, available_dbm, average, compression_point,  # noqa: E402
                         drain_efficiency, hold_drift_db, phasor, power_dbm, read_plot)
from squall_meas.compression import REFERENCE_STEPS  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pa_comp.sp"
INPUT_INCLUDE = ".include benches/pa_comp_input.spice"

# each CW run starts from the operating point with its input already at full level
CW_STOP = 300e-9
HOLD = 20e-9
HOLD_DRIFT_DB = 0.05
# levels of the stepped grid tried beyond the three around its P1dB, when the CW 1 dB point
# lies outside them
EXTRA_LEVELS = 2

GATE8 = "v(xdut.xpa.p8)"
VBPA = "v(xdut.vbpa)"
CW_SAVES = ["v(src)", "v(rfout)", pa_comp.DRAIN_NODE, "l.xdut.xpa.xdc.l1#branch", "vdd#branch",
            GATE8, VBPA]


def deck_lines(header, netlist):
    """pa_comp's own deck, with the kit header and cells of the run and absolute includes."""
    lines = DECK.read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
            line = f".include {ROOT / words[1]}"
        body.append(line)
    return [lines[0], f".include {header}", f".include {netlist}", *body]


def only_line(lines, test, what):
    found = [index for index, line in enumerate(lines) if test(line.strip().lower())]
    if len(found) != 1:
        raise BenchError(f"benches/pa_comp.sp has {len(found)} {what} lines, not one")
    return found[0]


def stepped_deck(header, netlist):
    return "\n".join(deck_lines(header, netlist)) + "\n"


def cw_deck(header, netlist, dbm):
    lines = deck_lines(header, netlist)
    source = only_line(lines, lambda line: line.endswith("pa_comp_input.spice"), "stepped input")
    if lines[source].strip() != f".include {ROOT / 'benches' / 'pa_comp_input.spice'}":
        raise BenchError(f"unexpected stepped input line {lines[source]!r}")
    lines[source] = f"venv env 0 {plan.emf_peak(dbm):.6e}"
    transient = only_line(lines, lambda line: line.startswith("tran "), "tran")
    step = lines[transient].split()[1]
    lines[transient:transient + 1] = ["save " + " ".join(CW_SAVES), f"tran {step} {CW_STOP:.6g}"]
    lines[0] = f"{lines[0]}, CW at {dbm:g} dBm"
    return "\n".join(lines) + "\n"


def stepped_index(plot):
    """Index of the stepped input's step at which pa_comp takes its P1dB figures."""
    t = plot[plot.scale]
    pin, pout = [], []
    for _, settled, stop in pa_comp.step_windows():
        pin.append(available_dbm(abs(phasor(t, plot["v(src)"], plan.F0, settled, stop)),
                                 pa_comp.LOAD_OHMS))
        pout.append(power_dbm(abs(phasor(t, plot["v(rfout)"], plan.F0, settled, stop)),
                              pa_comp.LOAD_OHMS))
    return compression_point(pin, pout).index


def bias_levels(plot, start, stop):
    t = plot[plot.scale]
    return {"gate8_dc_v": average(t, plot[GATE8], start, stop),
            "vbpa_v": average(t, plot[VBPA], start, stop),
            "vdrain_dc_v": average(t, plot[pa_comp.DRAIN_NODE], start, stop)}


def cw_figures(plot, vdd):
    """Figures of one CW run over its last HOLD, which must have settled."""
    t = plot[plot.scale]
    stop = t[-1]
    start = stop - round(HOLD * plan.F0) / plan.F0
    drift, _ = hold_drift_db(t, plot["v(rfout)"], plan.F0, stop, HOLD)
    if drift >= HOLD_DRIFT_DB:
        raise MeasurementError(f"the CW output moves {drift:.3f} dB over its last "
                               f"{HOLD * 1e9:g} ns, not less than {HOLD_DRIFT_DB} dB")
    vd, idrain = plot[pa_comp.DRAIN_NODE], plot[pa_comp.DRAIN_FEED]
    figures = {
        "pin_dbm": available_dbm(abs(phasor(t, plot["v(src)"], plan.F0, start, stop)),
                                 pa_comp.LOAD_OHMS),
        "pout_dbm": power_dbm(abs(phasor(t, plot["v(rfout)"], plan.F0, start, stop)),
                              pa_comp.LOAD_OHMS),
        "de_pct": drain_efficiency(phasor(t, vd, plan.F0, start, stop),
                                   phasor(t, idrain, plan.F0, start, stop),
                                   average(t, vd, start, stop), -average(t, idrain, start, stop)),
        "psupply_mw": -average(t, plot["i(vdd)"], start, stop) * vdd * 1e3,
        "drift_db": drift,
    }
    figures.update(bias_levels(plot, start, stop))
    return figures


def cw_compression(runs, small):
    """P1dB of the CW runs, and the level at which efficiency and supply power are taken.

    Returns None with the grid index to run next when the CW 1 dB point does not lie
    between two of the levels above the small-signal one.
    """
    gain = runs[small]["pout_dbm"] - runs[small]["pin_dbm"]
    levels = sorted(k for k in runs if k != small)
    compressed = [gain - (runs[k]["pout_dbm"] - runs[k]["pin_dbm"]) for k in levels]
    if compressed[0] >= 1.0:
        return None, levels[0] - 1
    if max(compressed) < 1.0:
        return None, levels[-1] + 1
    order = [small, *levels]
    result = compression_point([runs[k]["pin_dbm"] for k in order],
                               [runs[k]["pout_dbm"] for k in order], reference_steps=1)
    return result, order[result.index]


def main():
    try:
        folder, header, netlist, vdd = environment("SIGNOFF_VDD")
        vdd = float(vdd)

        # pa_comp as it stands, measured by its own code
        stepped = folder / "stepped"
        stepped.mkdir(exist_ok=True)
        run_ngspice(stepped, "run", stepped_deck(header, netlist), ["pa_comp.raw"])
        figures, _ = pa_comp.measure(stepped, vdd)
        plot = read_plot(stepped / "pa_comp.raw", "tran")
        index = stepped_index(plot)
        _, settled, stop = list(pa_comp.step_windows())[index]
        stepped_bias = bias_levels(plot, settled, stop)
        del plot

        # CW runs on the stepped input's grid
        grid = plan.levels()
        small = REFERENCE_STEPS // 2
        runs = {}
        wanted = [k for k in (index - 1, index, index + 1) if small < k < len(grid)]
        for _ in range(EXTRA_LEVELS + 1):
            for k in [small, *wanted]:
                if k in runs:
                    continue
                name = f"cw{k}"
                run_ngspice(folder, name, cw_deck(header, netlist, grid[k]), ["pa_comp.raw"])
                (folder / "pa_comp.raw").rename(folder / f"{name}.raw")
                runs[k] = cw_figures(read_plot(folder / f"{name}.raw", "tran"), vdd)
            result, taken = cw_compression(runs, small)
            if result is not None:
                break
            if not small < taken < len(grid):
                raise MeasurementError(f"the CW 1 dB point lies beyond the stepped grid "
                                       f"(grid index {taken})")
            wanted.append(taken)
        else:
            raise MeasurementError(f"the CW 1 dB point lies outside {EXTRA_LEVELS} extra levels")
    except (MeasurementError, OSError) as problem:
        print(f"pa_comp_cw: {problem}", file=sys.stderr)
        return 1

    cw = runs[taken]
    gain_cw = runs[small]["pout_dbm"] - runs[small]["pin_dbm"]
    rows = [("p1db", "dbm", "db", figures["p1db_dbm"], result.p1db_out_dbm),
            ("p1db_in", "dbm", "db", figures["p1db_in_dbm"], result.p1db_in_dbm),
            ("gain_ss", "db", "db", figures["gain_ss_db"], gain_cw),
            ("de", "pct", "pct", figures["de_pct"], cw["de_pct"]),
            ("psupply", "mw", "mw", figures["psupply_mw"], cw["psupply_mw"])]
    for name, unit, difference, step_value, cw_value in rows:
        print(f"{name}_step_{unit} = {step_value:.5g}")
        print(f"{name}_cw_{unit} = {cw_value:.5g}")
        print(f"{name}_diff_{difference} = {step_value - cw_value:.4g}")
    print(f"level_step_dbm = {grid[index]:.4g}")
    print(f"level_cw_dbm = {grid[taken]:.4g}")
    if index in runs:
        for name in ("gate8_dc_v", "vbpa_v", "vdrain_dc_v"):
            base = name[:-2]
            print(f"{base}_step_v = {stepped_bias[name]:.5g}")
            print(f"{base}_cw_v = {runs[index][name]:.5g}")
    print(f"cw_drift_max_db = {max(run['drift_db'] for run in runs.values()):.3g}")
    for k in sorted(runs):
        run = runs[k]
        print(f"cw level {grid[k]:g} dBm: pin {run['pin_dbm']:.3f} dBm, pout {run['pout_dbm']:.3f} "
              f"dBm, gain {run['pout_dbm'] - run['pin_dbm']:.3f} dB, de {run['de_pct']:.2f} %, "
              f"psupply {run['psupply_mw']:.2f} mW, gate8 {run['gate8_dc_v']:.4f} V, "
              f"drift {run['drift_db']:.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
