#!/usr/bin/env python3
"""Output power at codes 7 to 15 at the nominal drive, and the largest step in the top 6 dB."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import whole  # noqa: E402
from spice_run import environment, run_ngspice  # noqa: E402
from squall_meas import MeasurementError, largest_step_db, read_plot  # noqa: E402

CODES = range(7, 16)
SPAN_DB = 6.0


def code_deck(header, netlist, code):
    lines = whole.common(f"code sweep: code {code} held by the enables", header, netlist,
                         whole.TGTREF)
    lines += [f"ven{k} en{k} 0 {{vdd}}" if k <= code else f"ven{k} en{k} 0 0" for k in range(16)]
    lines += ["vcmpclk cmpclk 0 0", ""]
    return "\n".join(lines + whole.control(["v(rfout)"], whole.TOP_STOP))


def main():
    try:
        folder, header, netlist = environment()
        levels, moved = {}, {}
        for code in CODES:
            run_ngspice(folder, f"code{code}", code_deck(header, netlist, code), ["whole.raw"])
            raw = folder / f"code{code}.raw"
            (folder / "whole.raw").rename(raw)
            plot = read_plot(raw, "tran")
            levels[code] = whole.output_dbm(plot)
            moved[code] = levels[code] - whole.output_dbm(plot, 1)
        step, lower = largest_step_db(levels, SPAN_DB)
    except (MeasurementError, OSError) as problem:
        print(f"code_sweep: {problem}", file=sys.stderr)
        return 1

    for code in CODES:
        print(f"pout_code{code}_dbm = {levels[code]:.5g}")
    print(f"settle_max_db = {max(abs(value) for value in moved.values()):.4g}")
    print(f"largest_step_db = {step:.4g}")
    print(f"largest_step_from_code = {lower}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
