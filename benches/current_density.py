#!/usr/bin/env python3
"""Current in the drawn return, feeds and pads against the kit's electromigration limits."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))
import lines  # noqa: E402
from spice_run import environment, run_ngspice  # noqa: E402
from squall_meas import Conductor, MeasurementError, ratios, read_plot, worst  # noqa: E402
from stepped_input import emf_peak  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
F0 = 2.4e9
SEGMENTS = 16
PA_PATH = "xdut.xpa"
INCLUDES = ["design/lines.spice", "design/pa_cell.spice", "design/omatch.spice",
            "design/squall_analog.spice"]

# the nominal drive (the input P1dB at tt) and the absolute maximum input drive, each held
# long enough for the segments' gate bias to follow it
LEVELS_DBM = (-9.4, 4.0)
HOLD = 80e-9
# each level is reached over a few RF cycles, as a radio's ramp would
RAMP = 2e-9
WINDOW = 24 / F0
# the worst ratio of the last two windows of each level must agree within this fraction
SETTLED = 0.02


def sections():
    """(instance, subcircuit) of every section of pa_cell that carries a segment's current."""
    names = [("xgc", "gate_conn"), ("xgh8", "gate_half"), ("xgh9", "gate_half"),
             ("xdc", "drain_conn"), ("xdh8", "drain_half"), ("xdh9", "drain_half"),
             ("xre1", "return_end"), (f"xre{SEGMENTS}", "return_end")]
    names += [(f"xgd{k}", "gate_dist") for k in range(1, SEGMENTS) if k != 8]
    names += [(f"xdd{k}", "drain_dist") for k in range(1, SEGMENTS) if k != 8]
    names += [(f"xrd{k}", "return_dist") for k in range(1, SEGMENTS)]
    for k in range(1, SEGMENTS + 1):
        names += [(f"xgp{k}", "gate_path"), (f"xst{k}", "source_tap"), (f"xdt{k}", "drain_tap")]
    return names


def conductors(geometry):
    """Every drawn wire and via array of each section, with the section it takes its current from."""
    def count(*names):
        total = 1
        for name in names:
            total *= geometry[name]
        if total != int(total) or total < 1:
            raise MeasurementError(f"{' x '.join(names)} is not a whole count of cuts: {total}")
        return int(total)

    metal = f"met{int(geometry['return_metal'])}"
    by_kind = {
        "gate_conn": [("wire", "met3", geometry["gate_conn_width"])],
        "gate_half": [("wire", "met3", geometry["gate_feed_width"])],
        "gate_dist": [("wire", "met3", geometry["gate_feed_width"])],
        "drain_conn": [("wire", "met4", geometry["drain_conn_width"])],
        "drain_half": [("wire", "met4", geometry["drain_feed_width"])],
        "drain_dist": [("wire", "met4", geometry["drain_feed_width"])],
        "return_end": [("wire", metal, geometry["return_width"])],
        "return_dist": [("wire", metal, geometry["return_width"])],
        "gate_path": [("cut", "via2", count("gate_pad_via2_rows")),
                      ("cut", "via1", count("gate_pad_via1_rows")),
                      ("wire", "met1", geometry["gate_spine_width"]),
                      ("cut", "mcon", count("gate_bar_ends", "gate_mcon_per_bar"))],
        "source_tap": [("cut", "via1", count("source_diffusions", "source_via1_per_diffusion")),
                       ("wire", "met2", geometry["source_strap_width"]),
                       ("cut", "via2", count("source_via2_columns", "source_via2_rows")),
                       ("cut", "via3", count("source_via3_columns", "source_via3_rows")),
                       ("cut", "via4", count("source_via4_columns", "source_via4_rows"))],
        "drain_tap": [("cut", "via1", count("drain_diffusions", "drain_via1_per_diffusion")),
                      ("wire", "met2", geometry["drain_strap_width"]),
                      ("cut", "via2", count("drain_via2_columns", "drain_via2_rows")),
                      ("wire", "met3", geometry["thin_column_width"]),
                      ("wire", "met3", geometry["drain_column_width"]),
                      ("cut", "via3", count("drain_pad_via3_columns", "drain_pad_via3_rows"))],
    }
    result = []
    for instance, kind in sections():
        for number, (shape, layer, size) in enumerate(by_kind[kind]):
            name = f"{instance}.{layer}.{number}"
            if shape == "wire":
                result.append((instance, Conductor(name, layer, width_um=size)))
            else:
                result.append((instance, Conductor(name, layer, cuts=size)))
    return result


def deck(header, netlist):
    points = ["0 0"]
    for k, dbm in enumerate(LEVELS_DBM):
        start = k * HOLD
        points += [f"{start + RAMP:.6g} {emf_peak(dbm):.6f}",
                   f"{start + HOLD:.6g} {emf_peak(dbm):.6f}"]
    saves = " ".join(f"i(l.{PA_PATH}.{instance}.l1)" for instance, _ in sections())
    text = ["current_density: nominal drive, then the absolute maximum drive, top code",
            f".include {header}", f".include {netlist}"]
    text += [f".include {ROOT / name}" for name in INCLUDES]
    text += ["", ".options klu trtol=20", "",
             "vdd vdd 0 {vdd}", "iref vdd iref 20u", "vtgtref tgtref 0 0.9",
             "vtgt tgt_src 0 1.2", "rtgt tgt_src tgt 1k", "von en_on 0 {vdd}",
             "voff clk_off 0 0", "",
             f"venv env 0 pwl({' '.join(points)})",
             f"bsrc src 0 v = v(env) * sin(2 * 3.14159265358979 * {F0:g} * time)",
             "rsrc src rfin 50", "rload rfout 0 50", "",
             "xdut rfin rfout iref tgt tgtref " + " ".join(["en_on"] * SEGMENTS),
             "+ clk_off cmp vdd 0 0 squall_analog", "",
             ".control", "set filetype=binary", f"save {saves}",
             f"tran 10p {len(LEVELS_DBM) * HOLD + 1e-9:.6g}", "write current_density.raw", ".endc",
             ".end", ""]
    return "\n".join(text)


def measure(plot, geometry):
    t = plot[plot.scale]
    pairs = conductors(geometry)
    currents = {conductor.name: plot[f"i(l.{PA_PATH}.{instance}.l1)"]
                for instance, conductor in pairs}
    figures = {}
    for k, dbm in enumerate(LEVELS_DBM):
        end = (k + 1) * HOLD
        last = ratios([c for _, c in pairs], t, currents, end - WINDOW, end)
        before = ratios([c for _, c in pairs], t, currents, end - 2 * WINDOW, end - WINDOW)
        name, value = worst(last)
        _, earlier = worst(before)
        if abs(value - earlier) > SETTLED * value:
            raise MeasurementError(f"at {dbm:g} dBm the worst ratio moves from {earlier:.4g} to "
                                   f"{value:.4g} between the last two windows")
        figures[dbm] = (name, value)
    return figures


def main():
    try:
        folder, header, netlist = environment()
        geometry = lines.read_geometry()
        run_ngspice(folder, "current_density", deck(header, netlist), ["current_density.raw"])
        figures = measure(read_plot(folder / "current_density.raw", "tran"), geometry)
    except (MeasurementError, lines.LinesError, OSError, KeyError) as error:
        print(f"current_density: {error}", file=sys.stderr)
        return 1
    (nominal_name, nominal), (peak_name, peak) = (figures[dbm] for dbm in LEVELS_DBM)
    print(f"worst at the nominal drive: {nominal_name}")
    print(f"worst at the absolute maximum drive: {peak_name}")
    print(f"ratio_nominal = {nominal:.4g}")
    print(f"ratio_abs_max = {peak:.4g}")
    print(f"ratio = {max(nominal, peak):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
