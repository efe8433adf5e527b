import subprocess
import sys
from pathlib import Path

import numpy as np

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "model_record.py"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
PARAMETERS = (["expansion", "a_half", "smooth", "vsat_7", "vsat_11", "vsat_15", "harm_7",
               "harm_11", "harm_15", "k_det", "a_det", "v_off", "pm_expansion_deg",
               "pm_compression_deg"]
              + [f"gain_db_{code}" for code in range(16)])


def write_corner(folder, top):
    folder.mkdir(parents=True)
    (folder / "source.txt").write_text("abc1234\n")
    (folder / "command.log").write_text(
        f"targets = 3\np1db_transistor_dbm = {top:.3f}\np1db_model_dbm = {top - 0.1:.3f}\n"
        "err_max_db = 1.250\n"
        + "".join(f"pa_env {name} {index}.5\n" for index, name in enumerate(PARAMETERS)))
    (folder / "trim_grid.csv").write_text(
        "target_dbm,code,pout_dbm,error_db\n"
        f"{top - 6},7,{top - 5},1.0\n{top - 3},11,{top - 1.75},1.25\n{top},15,{top},0.0\n")
    (folder / "levels.csv").write_text(
        "code,pout_dbm\n" + "".join(f"{code},{top - 15 + code:.2f}\n" for code in range(16)))
    rows = ["code,pin_dbm,pout_dbm,gain_db,phase_deg"]
    for code in range(16):
        gain = 10 + code
        for pin in range(-32, -1):
            # linear up to -12 dBm in, then a slope of one half
            pout = pin + gain if pin < -12 else -12 + gain + 0.5 * (pin + 12)
            rows.append(f"{code},{pin},{pout},{pout - pin},{0.1 * (pin + 32)}")
    (folder / "am_am_pm.csv").write_text("\n".join(rows) + "\n")


def run(run_folder, out):
    out.mkdir(exist_ok=True)
    return subprocess.run([sys.executable, str(SCRIPT), str(run_folder), "--out", str(out)],
                          capture_output=True, text=True, timeout=120)


def test_record_tables_every_corner(tmp_path):
    for index, corner in enumerate(CORNERS):
        write_corner(tmp_path / "run" / corner, 12.0 + index)
    result = run(tmp_path / "run", tmp_path / "out")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out" / "records" / "model.md").read_text()
    assert "| ss_cold | 3 | 1.25 | 13.90 | 14.00 |" in text
    # compression reaches 1 dB where the half slope has lost 1 dB: 2 dB above -12 dBm in
    expected = -12 + 2 + 10 + 15 - 1
    assert f"| 15 | 25.00 | 23.70 | {expected:.2f} | 2.3 | 3.0 |" in text
    assert "run on commit abc1234." in text
    assert "| k_det | 9.5 | 9.5 | 9.5 | 9.5 | 9.5 |" in text
    assert (tmp_path / "out" / "trim_error.png").stat().st_size > 0


def test_corners_from_different_trees_fail(tmp_path):
    for corner in CORNERS:
        write_corner(tmp_path / "run" / corner, 12.0)
    (tmp_path / "run" / "ss_hot" / "source.txt").write_text("abc1234 with uncommitted changes\n")
    result = run(tmp_path / "run", tmp_path / "out")
    assert result.returncode != 0
    assert "different trees" in result.stderr


def test_missing_corner_fails(tmp_path):
    for corner in CORNERS[:-1]:
        write_corner(tmp_path / "run" / corner, 12.0)
    result = run(tmp_path / "run", tmp_path / "out")
    assert result.returncode != 0
    assert "ff_cold" in result.stderr


def test_missing_figure_fails(tmp_path):
    for corner in CORNERS:
        write_corner(tmp_path / "run" / corner, 12.0)
    log = tmp_path / "run" / "tt" / "command.log"
    log.write_text(log.read_text().replace("err_max_db = 1.250\n", ""))
    result = run(tmp_path / "run", tmp_path / "out")
    assert result.returncode != 0
    assert "err_max_db" in result.stderr
