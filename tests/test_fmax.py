import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import fmax  # noqa: E402
from squall_meas import MeasurementError, MissingVectorError, NetlistError  # noqa: E402

SIZE = "L=0.15 W=40 nf=20"
JUNCTIONS = "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'"
DEVICE_PARAMETERS = f"{SIZE} {JUNCTIONS}"

GM, GDS, CGS, RG = 10e-3, 1e-3, 50e-15, 20.0


def core_netlist(parameters=None, order=None, skip=(), ends=True):
    parameters = parameters or {}
    order = order or range(1, 17)
    ports = " ".join([f"G{k}" for k in range(1, 17)] + [f"D{k}" for k in range(1, 17)]
                     + [f"S{k}" for k in range(1, 17)])
    lines = ["* core", f".subckt pa_core_cs {ports}", "+ VSUB"]
    for k in order:
        if k in skip:
            continue
        lines.append(f"XMN{k} D{k} G{k} S{k} VSUB sky130_fd_pr__nfet_01v8 "
                     f"{parameters.get(k, SIZE)}")
        lines.append(f"+ {JUNCTIONS}")
    lines.append("XMDNL VSUB VSUB VSUB VSUB sky130_fd_pr__nfet_01v8 " + DEVICE_PARAMETERS)
    if ends:
        lines.append(".ends pa_core_cs")
    return "\n".join(lines) + "\n"


def centre_fed_taps(conn, half, dist, tap_current, count=16):
    # voltage rise at each tap, summed section by section from the centre outward
    side = count // 2
    rise = conn * count * tap_current
    voltages = []
    for position in range(side):
        resistance = half if position == 0 else dist
        rise += resistance * (side - position) * tap_current
        voltages.append(rise)
    return voltages[::-1] + voltages


def write_raw(path, plot_name, names, columns, is_complex):
    points = len(columns[0])
    lines = ["Title: test", "Date: none", f"Plotname: {plot_name}",
             f"Flags: {'complex' if is_complex else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for index, column in enumerate(columns):
            value = column[point]
            text = f"{value.real:.17e},{value.imag:.17e}" if is_complex else f"{value:.17e}"
            lines.append(f"{point if index == 0 else ''}\t{text}")
    Path(path).write_text("\n".join(lines) + "\n")


def fet_y(frequency):
    omega = 2 * math.pi * frequency
    denominator = 1 + 1j * omega * CGS * RG
    y = np.zeros((len(frequency), 2, 2), dtype=complex)
    y[:, 0, 0] = 1j * omega * CGS / denominator
    y[:, 1, 0] = GM / denominator
    y[:, 1, 1] = GDS
    return y


# segment devices

def test_segment_devices_reads_every_segment_in_order():
    devices = fmax.segment_devices(core_netlist(order=range(16, 0, -1)))
    assert [[name for name, _, _ in fingers] for fingers in devices] == \
        [[f"XMN{k}"] for k in range(1, 17)]
    assert devices[0][0][2] == "sky130_fd_pr__nfet_01v8 " + DEVICE_PARAMETERS


def test_unit_uses_the_segment_device_line():
    device = fmax.segment_devices(core_netlist())[0]
    assert fmax.unit_circuit(device) == [
        "xgp gin w gate_pad", "xgf w p gate_fingers", "xdt d dout drain_tap",
        "xst s 0 source_tap", "XMN1 d p s 0 sky130_fd_pr__nfet_01v8 " + DEVICE_PARAMETERS]


def extracted_netlist(swap=()):
    # one device a finger, as Magic extracts them, with drain and source in either order
    ports = " ".join([f"G{k}" for k in range(1, 17)] + [f"D{k}" for k in range(1, 17)]
                     + [f"S{k}" for k in range(1, 17)])
    lines = ["* extracted", f".subckt pa_core_cs {ports} VSUB"]
    for k in range(1, 17):
        for finger in range(2):
            flipped = (k, finger) in swap or finger == 1
            ends = f"S{k} G{k} D{k}" if flipped else f"D{k} G{k} S{k}"
            lines.append(f"X{k}_{finger} {ends} VSUB sky130_fd_pr__nfet_01v8 w=4 l=0.15")
    lines.append(".ends pa_core_cs")
    return "\n".join(lines) + "\n"


def test_segment_devices_group_the_fingers_of_each_segment():
    devices = fmax.segment_devices(extracted_netlist())
    assert len(devices) == 16
    assert [(name, drain_first) for name, drain_first, _ in devices[6]] == \
        [("X7_0", True), ("X7_1", False)]
    assert fmax.unit_circuit(devices[0]) == [
        "xgp gin w gate_pad", "xgf w p gate_fingers", "xdt d dout drain_tap",
        "xst s 0 source_tap", "X1_0 d p s 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15",
        "X1_1 s p d 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15"]


def test_segment_devices_fail_on_a_segment_with_a_finger_missing():
    text = extracted_netlist().replace("X9_1 S9 G9 D9 VSUB sky130_fd_pr__nfet_01v8 w=4 l=0.15\n", "")
    with pytest.raises(NetlistError, match="segment 9 .* differs"):
        fmax.segment_devices(text)


def test_segment_devices_fail_without_the_cell():
    with pytest.raises(NetlistError, match="no subcircuit pa_core_cs"):
        fmax.segment_devices(core_netlist().replace("pa_core_cs", "pa_core"))


def test_segment_devices_fail_without_ends():
    with pytest.raises(NetlistError, match="no .ends"):
        fmax.segment_devices(core_netlist(ends=False))


def test_segment_devices_fail_on_a_missing_segment():
    with pytest.raises(NetlistError, match="G7/D7"):
        fmax.segment_devices(core_netlist(skip=(7,)))


def test_segment_devices_fail_on_a_crossed_drain():
    with pytest.raises(NetlistError, match="G3/D3"):
        fmax.segment_devices(core_netlist().replace("XMN3 D3 G3", "XMN3 D4 G3"))


def test_segment_devices_fail_on_an_unequal_segment():
    with pytest.raises(NetlistError, match="segment 5 .* differs"):
        fmax.segment_devices(core_netlist(parameters={5: "L=0.15 W=20 nf=10"}))


def test_segment_devices_fail_on_an_empty_file():
    with pytest.raises(NetlistError):
        fmax.segment_devices("")


# gate-feed resistance

def test_effective_resistance_of_a_centre_fed_feed():
    # 64 and 140 are the squared tap counts carried by the half and distributed sections
    conn, half, dist = 0.3, 0.1, 0.2
    taps = centre_fed_taps(conn, half, dist, 1e-3)
    expected = conn + 2 * (64 * half + 140 * dist) / 256
    assert fmax.effective_resistance(0.0, taps, 1e-3) == pytest.approx(expected, rel=1e-9)


def test_effective_resistance_of_an_end_fed_pair():
    # 1 ohm to the first tap and 2 ohm on to the second give 1 + 2/4
    current = 2e-3
    taps = [0.5 + 2 * current * 1.0, 0.5 + 2 * current * 1.0 + current * 2.0]
    assert fmax.effective_resistance(0.5, taps, current) == pytest.approx(1.5, rel=1e-9)


@pytest.mark.parametrize("source, taps, current, message", [
    (0.0, [], 1e-3, "no tap voltages"),
    (0.0, [0.1, float("nan")], 1e-3, "NaN"),
    (0.0, [0.1, 0.2], 0.0, "positive"),
    (0.0, [0.1, -0.2], 1e-3, "wrong sign"),
])
def test_effective_resistance_rejects_bad_input(source, taps, current, message):
    with pytest.raises(MeasurementError, match=message):
        fmax.effective_resistance(source, taps, current)


def test_measure_feed_reads_the_dc_run(tmp_path):
    taps = centre_fed_taps(0.3, 0.1, 0.2, fmax.TAP_CURRENT)
    names = ["v(gin)", "v(gcentre)"] + [f"v(g{k})" for k in range(1, 17)] + ["v(fb)"]
    values = [0.0, 0.3 * 16 * fmax.TAP_CURRENT] + taps + [10.7 * fmax.TAP_CURRENT]
    write_raw(tmp_path / "feed.raw", "Operating Point", names, [[v] for v in values], False)
    feed, centre, finger = fmax.measure_feed(tmp_path)
    assert feed == pytest.approx(0.56875, rel=1e-9)
    assert centre == pytest.approx(0.26875, rel=1e-9)
    assert finger == pytest.approx(10.7, rel=1e-9)


def test_measure_feed_fails_without_a_tap(tmp_path):
    names = ["v(gin)", "v(gcentre)"] + [f"v(g{k})" for k in range(1, 16)] + ["v(fb)"]
    write_raw(tmp_path / "feed.raw", "Operating Point", names, [[0.0]] * len(names), False)
    with pytest.raises(MissingVectorError, match="v\\(g16\\)"):
        fmax.measure_feed(tmp_path)


# two-port and bias

def write_twoport(folder, name, frequency, y, swap=False):
    # ngspice's i(v) of a port source flows out of the two-port
    for drive in (0, 1):
        currents = [-y[:, 0, drive], -y[:, 1, drive]]
        if swap:
            currents.reverse()
        write_raw(folder / f"{name}_port{drive + 1}.raw", "AC Analysis",
                  ["frequency", "i(vgate)", "i(vdrain)"],
                  [frequency.astype(complex)] + currents, True)


def test_measure_twoport_gives_the_known_fmax(tmp_path):
    # with no gate-drain capacitance U = gm^2 / (4 gds Rg (w Cgs)^2) at every frequency
    frequency = np.logspace(8, 11, 61)
    write_twoport(tmp_path, "unit", frequency, fet_y(frequency))
    expected = GM / (4 * math.pi * CGS * math.sqrt(GDS * RG))
    result = fmax.measure_twoport(tmp_path, "unit")
    assert result.fmax == pytest.approx(expected, rel=1e-3)
    assert result.band == pytest.approx((1e8, 1e11))


def test_measure_twoport_fails_with_swapped_ports(tmp_path):
    frequency = np.logspace(8, 11, 61)
    write_twoport(tmp_path, "unit", frequency, fet_y(frequency), swap=True)
    with pytest.raises(MeasurementError, match="unit"):
        fmax.measure_twoport(tmp_path, "unit")


def test_measure_twoport_fails_on_a_missing_run(tmp_path):
    frequency = np.logspace(8, 11, 61)
    write_twoport(tmp_path, "unit", frequency, fet_y(frequency))
    (tmp_path / "unit_port2.raw").unlink()
    with pytest.raises(MeasurementError, match="unit_port2.raw"):
        fmax.measure_twoport(tmp_path, "unit")


def test_measure_bias_reads_the_drain_current(tmp_path):
    ids = [0.6e-3 + 1e-6 * k for k in range(16)]
    names = ["i(vdrain)"] + [f"id{k}" for k in range(1, 17)]
    write_raw(tmp_path / "array_bias.raw", "Operating Point", names,
              [[-sum(ids)]] + [[value] for value in ids], False)
    total, currents = fmax.measure_bias(tmp_path, "array", [["finger"]] * 16)
    assert total == pytest.approx(sum(ids))
    assert currents.min() == pytest.approx(0.6e-3) and currents.max() == pytest.approx(0.615e-3)


def test_measure_bias_sums_the_fingers_of_a_segment(tmp_path):
    # two segments of two fingers: 1 + 2 and 3 + 5 uA
    ids = [1e-6, 2e-6, 3e-6, 5e-6]
    names = ["i(vdrain)"] + [f"id{k}" for k in range(1, 5)]
    write_raw(tmp_path / "array_bias.raw", "Operating Point", names,
              [[-sum(ids)]] + [[value] for value in ids], False)
    total, currents = fmax.measure_bias(tmp_path, "array", [["a", "b"], ["c", "d"]])
    assert total == pytest.approx(11e-6)
    assert list(currents) == pytest.approx([3e-6, 8e-6])


def test_measure_bias_fails_when_the_device_is_off(tmp_path):
    write_raw(tmp_path / "unit_bias.raw", "Operating Point", ["i(vdrain)", "id1"],
              [[0.0], [0.0]], False)
    with pytest.raises(MeasurementError, match="no drain current"):
        fmax.measure_bias(tmp_path, "unit", [["finger"]])


# deck and log

def test_array_joins_every_tap_to_the_ports():
    circuit = [line for line in fmax.array_circuit() if line and not line.startswith("*")]
    pads = {line.split()[1]: line.split()[2] for line in circuit if line.startswith("xgp")}
    fingers = {line.split()[1]: line.split()[2] for line in circuit if line.startswith("xgf")}
    assert pads == {f"g{k}": f"p{k}" for k in range(1, 17)}
    assert fingers == {f"p{k}": f"f{k}" for k in range(1, 17)}

    for root, kinds, prefix, count in (("gin", ("gate_",), "f", 49),
                                       ("dout", ("drain_",), "d", 33),
                                       ("0", ("return_", "source_"), "s", 33)):
        edges = [line.split()[1:3] for line in circuit if line.split()[-1].startswith(kinds)]
        assert len(edges) == count
        reached, frontier = {root}, [root]
        while frontier:
            node = frontier.pop()
            for a, b in edges:
                for here, there in ((a, b), (b, a)):
                    if here == node and there not in reached:
                        reached.add(there)
                        frontier.append(there)
        assert {f"{prefix}{k}" for k in range(1, 17)} <= reached

    assert circuit[-1].split()[-1] == "pa_core_cs_split"
    assert " ".join(circuit[-4:]).split()[1:-1] == (
        [f"p{k}" for k in range(1, 17)] + ["+"] + [f"d{k}" for k in range(1, 17)] + ["+"]
        + [f"s{k}" for k in range(1, 17)] + ["0", "+"] + [f"f{k}" for k in range(1, 17)])


def test_split_gates_moves_only_the_segment_gates():
    text = extracted_netlist() .replace(".ends pa_core_cs", "C1 G3 VSUB 1f\n.ends pa_core_cs")
    split = fmax.split_gates(text)
    lines = split.splitlines()
    assert lines[0].split()[-16:] == [f"F{k}" for k in range(1, 17)]
    assert lines[0].split()[1] == "pa_core_cs_split"
    assert "X3_0 D3 f3 S3 VSUB sky130_fd_pr__nfet_01v8 w=4 l=0.15" in lines
    assert "X3_1 S3 f3 D3 VSUB sky130_fd_pr__nfet_01v8 w=4 l=0.15" in lines
    assert "C1 G3 VSUB 1f" in lines
    assert not any(" G3 " in line and line.startswith("X") for line in lines)


def test_split_gates_fails_without_the_cell():
    with pytest.raises(NetlistError):
        fmax.split_gates(extracted_netlist().replace("pa_core_cs", "pa_core"))


def test_check_log_passes_warnings_and_fails_errors():
    fmax.check_log("Warning: something\nNo. of Data Rows : 67\n", "array")
    with pytest.raises(fmax.BenchError, match="array: ngspice reports"):
        fmax.check_log("Error: no such vector id3\n", "array")
    with pytest.raises(fmax.BenchError, match="aborted"):
        fmax.check_log("run simulation(s) aborted\n", "unit")


def test_figures_reject_a_nan():
    result = {"array": fmax.fmax_extrapolated(np.logspace(8, 10, 5),
                                              1e20 / np.logspace(8, 10, 5) ** 2),
              "ratio": float("nan"), "array_id_mean": 1e-3, "array_id_min": 1e-3,
              "array_id_max": 1e-3, "unit_id": 1e-3, "feed_r": 0.5, "feed_centre_r": 0.2,
              "finger_r": 10.0}
    result["unit"] = result["array"]
    with pytest.raises(MeasurementError, match="ratio is nan"):
        fmax.figures(result)
