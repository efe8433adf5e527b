#!/usr/bin/env python3
import importlib.util
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import fmax  # noqa: E402
from squall_meas import MeasurementError  # noqa: E402

WIDTHS_UM = (2.0, 4.0, 6.0, 10.0)


def load_generator():
    path = fmax.ROOT / "design" / "lines.py"
    spec = importlib.util.spec_from_file_location("lines_generator", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if "gate" not in getattr(module, "LINES", {}):
        raise MeasurementError(f"{path} has no gate entry in LINES")
    return module


def write_lines(generator, width, path):
    # the generator reads its module-level table, so swap the gate entry in for one call
    original = generator.LINES
    metal, sheet, _, area, fringe, thickness = original["gate"]
    generator.LINES = dict(original, gate=(metal, sheet, width, area, fringe, thickness))
    try:
        generator.main(str(path))
    finally:
        generator.LINES = original


def main():
    try:
        folder, header, netlist = fmax.environment()
        generator = load_generator()
        folder = Path(folder)

        drawn = folder / "lines_drawn.spice"
        generator.main(str(drawn))
        if drawn.read_text() != fmax.LINES.read_text():
            print("note: design/lines.spice differs from what design/lines.py writes, "
                  "so the rows below are not the product's lines")

        rows = []
        for width in WIDTHS_UM:
            run = folder / f"gate_{width:g}um"
            run.mkdir(parents=True, exist_ok=True)
            lines = run / "lines.spice"
            write_lines(generator, width, lines)
            result = fmax.measure(run, header, netlist, lines)
            fmax.figures(result)
            rows.append((width, result["feed_r"] / (result["finger_r"] / fmax.SEGMENTS),
                         result["array"].fmax / 1e9, result["unit"].fmax / 1e9,
                         result["ratio"]))
    except MeasurementError as error:
        print(f"fmax_sweep: {error}", file=sys.stderr)
        return 1

    print(f"gate feed width sweep, bias gate {fmax.GATE_BIAS} V and drain {fmax.DRAIN_BIAS} V")
    print("| gate feed width (um) | feed R / (R_u/16) | fmax array (GHz) | fmax unit (GHz) "
          "| ratio |")
    print("|---|---|---|---|---|")
    for width, resistance, array, unit, ratio in rows:
        print(f"| {width:g} | {resistance:.3f} | {array:.2f} | {unit:.2f} | {ratio:.3f} |")
    for width, resistance, _, _, ratio in rows:
        print(f"gate_feed_r_over_ru16_{width:g}um = {resistance:.6g}")
        print(f"ratio_{width:g}um = {ratio:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
