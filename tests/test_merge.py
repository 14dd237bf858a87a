import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from merge import merge  # noqa: E402

EXTRACTED = """* cell, extracted by Magic
.subckt cell IN D VSS
X0 D IN VSS VSS sky130_fd_pr__nfet_01v8 ad=1.105 pd=6.84 as=1.105 ps=6.84 w=6.5 l=0.15
X1 VSS IN D VSS sky130_fd_pr__nfet_01v8 ad=1.105 pd=6.84 as=1.105 ps=6.84 w=6.5 l=0.15
X2 D IN VSS VSS sky130_fd_pr__nfet_01v8 ad=1.885 pd=13.58 as=1.105 ps=6.84 w=6.5 l=0.15
X5 VSS IN D VSS sky130_fd_pr__nfet_01v8 ad=1.885 pd=13.58 as=1.105 ps=6.84 w=6.5 l=0.15
X6 VSS IN D VSS sky130_fd_pr__nfet_01v8 ad=1.105 pd=6.84 as=1.885 ps=13.58 w=6.5 l=0.15
X3 D n1 VSS sky130_fd_pr__res_high_po_0p35 l=29.625
X4 n1 IN VSS sky130_fd_pr__res_high_po_0p35 l=29.625
Cw0 IN D 4.8e-14
.ends cell
"""


def test_fingers_merge_and_the_rest_stays():
    lines = merge(EXTRACTED).splitlines()
    fets = [line for line in lines if "nfet" in line]
    assert fets == [
        "X0 D IN VSS VSS sky130_fd_pr__nfet_01v8 ad=1.105 pd=6.84 as=1.105 ps=6.84 w=6.5 l=0.15 m=2",
        "X2 D IN VSS VSS sky130_fd_pr__nfet_01v8 ad=1.885 pd=13.58 as=1.105 ps=6.84 w=6.5 l=0.15 m=2",
        "X5 VSS IN D VSS sky130_fd_pr__nfet_01v8 ad=1.885 pd=13.58 as=1.105 ps=6.84 w=6.5 l=0.15",
    ]
    assert sum("res_high_po" in line for line in lines) == 2
    assert "Cw0 IN D 4.8e-14" in lines
    assert lines[-1] == ".ends cell"


def test_multiplied_finger_is_refused():
    with pytest.raises(ValueError):
        merge(EXTRACTED.replace("w=6.5 l=0.15\nX1", "w=6.5 l=0.15 m=2\nX1"))
