#!/usr/bin/env python3
"""Write doc/records/model.md and the model's plots from a model_record run at every corner."""
import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from squall_meas import MeasurementError, compression_point  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
PARAMETER = re.compile(r"^pa_env (\w+) (\S+)$")
PARAMETERS = (["expansion", "a_half", "smooth", "vsat_7", "vsat_11", "vsat_15", "harm_7",
               "harm_11", "harm_15", "k_det", "a_det", "v_off", "pm_expansion_deg",
               "pm_compression_deg"]
              + [f"gain_db_{code}" for code in range(16)])
NOMINAL_DBM = -9.4


def read_csv(path):
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise MeasurementError(f"{path} holds no rows")
    return rows


def figures(path):
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match[1]] = float(match[2])
    for name in ("err_max_db", "p1db_model_dbm", "p1db_transistor_dbm", "targets"):
        if name not in found:
            raise MeasurementError(f"{path} gives no {name}")
    return found


def parameters(path):
    found = {}
    for line in path.read_text().splitlines():
        match = PARAMETER.match(line.strip())
        if match:
            found[match[1]] = float(match[2])
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise MeasurementError(f"{path} gives no {', '.join(missing)}")
    return found


def corner_data(run, corner):
    folder = run / corner
    return {"figures": figures(folder / "command.log"),
            "parameters": parameters(folder / "command.log"),
            "grid": read_csv(folder / "trim_grid.csv"),
            "amam": read_csv(folder / "am_am_pm.csv"),
            "levels": read_csv(folder / "levels.csv")}


def code_summary(amam):
    """Per code: small-signal gain, gain at the nominal drive, output P1dB, AM-PM there."""
    rows = []
    for code in range(16):
        part = [row for row in amam if int(row["code"]) == code]
        pin = np.array([float(row["pin_dbm"]) for row in part])
        pout = np.array([float(row["pout_dbm"]) for row in part])
        phase = np.array([float(row["phase_deg"]) for row in part])
        try:
            p1db = f"{compression_point(pin, pout).p1db_out_dbm:.2f}"
        except MeasurementError:
            p1db = "beyond the sweep"
        rows.append((code, pout[0] - pin[0], np.interp(NOMINAL_DBM, pin, pout) - NOMINAL_DBM,
                     p1db, np.interp(NOMINAL_DBM, pin, phase), phase[np.argmax(abs(phase))]))
    return rows


def plot_trim(data, path):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        grid = data[corner]["grid"]
        top = max(float(row["target_dbm"]) for row in grid)
        axis.plot([float(row["target_dbm"]) - top for row in grid],
                  [float(row["pout_dbm"]) - float(row["target_dbm"]) for row in grid],
                  label=corner, linewidth=1)
    axis.axhline(2, color="k", linestyle="--", linewidth=0.8)
    axis.axhline(-2, color="k", linestyle="--", linewidth=0.8)
    axis.set_xlabel("target relative to the top level (dB)")
    axis.set_ylabel("output minus target (dB)")
    axis.set_title("Trim error across targets, envelope model")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=5)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_amam(amam, path):
    figure, (gain_axis, phase_axis) = plt.subplots(1, 2, figsize=(8, 3.4))
    for code in range(0, 16):
        part = [row for row in amam if int(row["code"]) == code]
        pin = [float(row["pin_dbm"]) for row in part]
        style = dict(linewidth=1.2 if code in (7, 11, 15) else 0.6)
        gain_axis.plot(pin, [float(row["gain_db"]) for row in part], **style)
        phase_axis.plot(pin, [float(row["phase_deg"]) for row in part], **style)
    gain_axis.set_xlabel("available input power (dBm)")
    gain_axis.set_ylabel("gain (dB)")
    gain_axis.set_title("AM-AM, codes 0 to 15, tt")
    phase_axis.set_xlabel("available input power (dBm)")
    phase_axis.set_ylabel("phase change (deg)")
    phase_axis.set_title("AM-PM, codes 0 to 15, tt")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def source(run):
    states = set()
    for corner in CORNERS:
        path = run / corner / "source.txt"
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
        states.add(path.read_text().strip())
    if len(states) != 1:
        raise MeasurementError(f"the corners were run on different trees: {sorted(states)}")
    return states.pop()


def report(data, run, state):
    lines = ["# Envelope model record", "",
             "Written by doc/model_record.py from the records bench model_record",
             f"(`benches/model.py --record`, which `make model-record` runs) in {run},",
             f"run on commit {state}. Each",
             "corner fits pa_env to its own transistor runs (power cell extracted, other blocks",
             "schematic) and then runs the search on the model with sar_ctrl through d_cosim.",
             "Figures below are from the model.", "",
             "## Trim error every 0.02 dB over the top 6 dB", "",
             "| Corner | Targets | Worst error (dB) | Model P1dB (dBm) | Transistor P1dB (dBm) |",
             "|---|---|---|---|---|"]
    for corner in CORNERS:
        found = data[corner]["figures"]
        lines.append(f"| {corner} | {int(found['targets'])} | {found['err_max_db']:.2f} | "
                     f"{found['p1db_model_dbm']:.2f} | {found['p1db_transistor_dbm']:.2f} |")
    lines += ["", "The curves are in doc/trim_error.png.", "",
              "## Fitted parameters", "",
              "| Parameter | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for name in PARAMETERS:
        cells = [f"{data[c]['parameters'][name]:.4g}" for c in CORNERS]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    lines += ["",
              "## Output at the nominal drive (-9.4 dBm available), by code", "",
              "| Code | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for code in range(16):
        cells = [f"{float(data[c]['levels'][code]['pout_dbm']):.2f}" for c in CORNERS]
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    lines += ["", "## AM-AM and AM-PM at tt, by code", "",
              "Sweep from -32 to -2 dBm available in 1 dB steps; curves in doc/am_am_pm.png.", "",
              "| Code | Gain at -32 dBm (dB) | Gain at -9.4 dBm (dB) | Output P1dB (dBm) | "
              "AM-PM at -9.4 dBm (deg) | Largest AM-PM (deg) |", "|---|---|---|---|---|---|"]
    for code, small, nominal, p1db, pm_nominal, pm_peak in code_summary(data["tt"]["amam"]):
        lines.append(f"| {code} | {small:.2f} | {nominal:.2f} | {p1db} | {pm_nominal:.1f} | "
                     f"{pm_peak:.1f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder with one subfolder a corner")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    options = parser.parse_args()
    try:
        data = {corner: corner_data(options.run, corner) for corner in CORNERS}
        state = source(options.run)
    except MeasurementError as error:
        print(f"model_record: {error}", file=sys.stderr)
        return 1
    plot_trim(data, options.out / "trim_error.png")
    plot_amam(data["tt"]["amam"], options.out / "am_am_pm.png")
    (options.out / "records").mkdir(exist_ok=True)
    (options.out / "records" / "model.md").write_text(report(data, options.run, state))
    return 0


if __name__ == "__main__":
    sys.exit(main())
