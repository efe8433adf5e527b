import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

FINGERS = """* NGSPICE file created from cell_flat.ext - technology: sky130A

.subckt cell_flat G1 G2 D1 D2
+ S1 S2 VSUB
X0 D1 G1 S1 VSUB sky130_fd_pr__nfet_01v8 ad=1p pd=4u as=2p ps=6u w=4u l=0.15u
X1 S1 G1 D1 VSUB sky130_fd_pr__nfet_01v8 ad=3p pd=8u as=5p ps=10u w=4u l=0.15u
X2 D1 G1 S1 VSUB sky130_fd_pr__nfet_01v8 ad=0.5p pd=2u as=0.25p ps=1u w=2u l=0.15u
X3 D2 G2 S2 VSUB sky130_fd_pr__nfet_01v8 ad=1p pd=4u as=2p ps=6u w=4u l=0.15u
X4 D2 G2 S2 VSUB sky130_fd_pr__nfet_01v8 ad=1p pd=4u as=2p ps=6u w=4u l=0.15u
C0 D1 S1 1.5f
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_fingers_in_either_orientation_become_one_device():
    merged = merge_fingers.merge(FINGERS, "cell")
    rows = devices(merged)
    assert len(rows) == 3
    joined = next(row for row in rows if "nf=2" in row and row[2] == "G1")
    assert joined[1:5] == ["D1", "G1", "S1", "VSUB"]
    values = dict(item.split("=") for item in joined[6:])
    # drain areas 1 and 5 (the second finger is drawn the other way round), source 2 and 3
    assert values == {"w": "8", "l": "0.15", "nf": "2", "ad": "6", "as": "5", "pd": "14",
                      "ps": "14"}


def test_unequal_fingers_stay_apart_and_capacitors_are_kept():
    merged = merge_fingers.merge(FINGERS, "cell")
    single = next(row for row in devices(merged) if "nf=1" in row)
    assert "w=2" in single and "ad=0.5" in single
    assert "C0 D1 S1 1.5f" in merged
    assert ".subckt cell G1 G2 D1 D2\n+ S1 S2 VSUB" in merged


def test_segments_with_their_own_sources_stay_apart():
    rows = devices(merge_fingers.merge(FINGERS, "cell"))
    second = [row for row in rows if row[2] == "G2"]
    assert len(second) == 1
    assert second[0][1:5] == ["D2", "G2", "S2", "VSUB"]
    assert "nf=2" in second[0] and "w=8" in second[0]
    assert not any(row[3] == "S2" for row in rows if row[2] == "G1")


def test_kit_resistors_and_mim_capacitors_are_kept():
    text = FINGERS.replace("C0 D1 S1 1.5f\n", "C0 D1 S1 1.5f\n"
                           "X5 D1 G2 VSUB sky130_fd_pr__res_high_po_0p35 l=7.97u\n"
                           "X6 D2 S2 sky130_fd_pr__cap_mim_m3_2 l=30u w=6.4u\n")
    merged = merge_fingers.merge(text, "cell")
    assert "X5 D1 G2 VSUB sky130_fd_pr__res_high_po_0p35 l=7.97u" in merged
    assert "X6 D2 S2 sky130_fd_pr__cap_mim_m3_2 l=30u w=6.4u" in merged
    assert merged.index("X6 ") < merged.index(".ends")


@pytest.mark.parametrize("text, message", [
    ("X0 D1 G1 VSS VSS sky130_fd_pr__nfet_01v8 ad=1p pd=4u as=2p ps=6u w=4u l=0.15u\n", "no .subckt"),
    (".subckt c A\n.ends\n", "no kit device"),
    (".subckt c A\nX0 A A A A sky130_fd_pr__nfet_01v8 w=4u l=0.15u\n.ends\n", "has no ad"),
    (".subckt c A\nX0 A A A A sky130_fd_pr__nfet_01v8 ad=1q pd=1u as=1p ps=1u w=4u l=0.15u\n",
     "cannot read"),
    (".subckt c A\nX0 A A\n.ends\n", "cannot read the device"),
])
def test_garbled_extractions_fail(text, message):
    with pytest.raises(merge_fingers.MergeError, match=message):
        merge_fingers.merge(text, "c")
