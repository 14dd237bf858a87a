import pytest

from andivo import netlist
from andivo.measure import MeasurementError

R = "sky130_fd_pr__res_xhigh_po w=0.35 l=56.5"
C = "sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1"


def deck(rf=3, cd=4, rpz_size=R, extra=""):
    lines = [".subckt csa_feedback IN OUT RST PD VSS", f"Xcf IN OUT {C}"]
    nodes = ["OUT"] + [f"r{i}" for i in range(1, rf)] + ["IN"]
    lines += [f"Xrf{i} {a} {b} VSS {R}" for i, (a, b) in enumerate(zip(nodes, nodes[1:]))]
    lines += [extra, ".ends csa_feedback", ".subckt pznet IN SUM OUT VSS"]
    lines += [f"XCD{i} X IN {C}" for i in range(cd)]
    lines += [f"XRPZ IN X VSS {rpz_size}", "XRD X SUM VSS sky130_fd_pr__res_high_po w=0.35 l=8.2", ".ends pznet"]
    lines += [f"Xunit_r a 0 0 {R}", f"Xunit_c b 0 {C}"]
    return "\n".join(lines)


def test_counts_follow_the_netlist():
    counts = netlist.pole_zero_units(deck(rf=5, cd=7))
    assert (counts["rf"], counts["cf"], counts["rpz"], counts["cd"]) == (5, 1, 1, 7)
    assert netlist.bench_units(deck()) == ((0.35, 56.5), (12.1, 12.1))


def test_count_change_moves_the_figure():
    assert netlist.pole_zero_units(deck(cd=53))["cd"] == 53
    assert netlist.pole_zero_units(deck(rf=61))["rf"] == 61


def test_unequal_units_fail():
    with pytest.raises(MeasurementError):
        netlist.pole_zero_units(deck(rpz_size="sky130_fd_pr__res_xhigh_po w=0.69 l=56.5"))


def test_branched_string_fails():
    with pytest.raises(MeasurementError):
        netlist.pole_zero_units(deck(extra=f"Xstray r1 VSS VSS {R}"))


def test_multiplier_fails():
    with pytest.raises(MeasurementError):
        netlist.pole_zero_units(deck(extra=f"Xcf2 IN OUT {C} m=2"))


def test_missing_block_fails():
    with pytest.raises(MeasurementError):
        netlist.pole_zero_units(".subckt pznet IN SUM OUT VSS\n.ends pznet\n")


def test_input_devices_are_found_by_their_gate():
    text = (".subckt csa_amp IN OUT VSS\n"
            "X0 d1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=0.15\n"
            "X1 d1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=0.15\n"
            "X2 OUT d1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n"
            "X3 IN OUT sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1\n"
            ".ends csa_amp\n")
    assert netlist.input_devices(text) == {"x0", "x1"}


def test_input_device_missing_fails():
    with pytest.raises(MeasurementError):
        netlist.input_devices(".subckt csa_amp IN OUT VSS\nX2 OUT OUT VSS VSS nfet w=1 l=1\n.ends\n")


def test_extracted_strings_are_read():
    feedback = "\n".join(f"X{index} n{index} n{index + 1} VSS sky130_fd_pr__res_xhigh_po_0p35 l=56.5"
                         for index in range(60))
    text = (".subckt csa_feedback IN OUT RST PD VSS\n"
            + feedback.replace("n0 ", "OUT ").replace("n60 ", "IN ") + "\n"
            "X60 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=56.5\n"
            "X61 IN OUT sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1\n.ends\n")
    found = netlist.units(netlist.subcircuits(text)["csa_feedback"][1], netlist.RESISTOR_UNIT)
    assert len(found) == 60
    assert {unit[2:] for unit in found} == {(0.35, 56.5)}
    assert netlist.series_count(found, "out", "in") == 60
