import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import preamp_devices  # noqa: E402
from warbl import netlist  # noqa: E402

# An extracted-style preamplifier: fingers with source and drain either way round, a dummy, a
# resistor and a parasitic capacitor that are not transistors, and a continuation line.
EXTRACTED = """* cells
.subckt other A B
X0 A B A A sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt preamp VDD VSS INP INN IB IOUT
X0 tail INP d1 tail sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=25 l=2
X1 d1 INP tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
X2 d2 INN tail tail
+ sky130_fd_pr__pfet_01v8_lvt w=25 l=2
X3 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
X4 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=10
X5 sa VSS VSS sky130_fd_pr__res_high_po w=0.35 l=105
C0 tail VSS 1f
X6 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 $ upper case, as a schematic names it
.ends preamp
"""


def test_transistors_skip_resistors_and_join_continuations():
    devices = netlist.transistors(EXTRACTED, "preamp")
    assert [d.name for d in devices] == ["X0", "X1", "X2", "X3", "X4", "X6"]
    assert devices[2] == netlist.Mos("X2", "d2", "INN", "tail", "tail", "sky130_fd_pr__pfet_01v8_lvt")


def test_pair_fingers_either_orientation_and_no_dummy():
    devices = netlist.transistors(EXTRACTED, "preamp")
    assert [d.name for d in netlist.pair_fingers(devices, ("INP", "INN"), "TAIL")] == ["X0", "X1", "X2"]
    assert [d.name for d in netlist.dummies(devices, "TAIL")] == ["X3"]


def test_missing_or_doubled_subcircuit_fails():
    with pytest.raises(ValueError):
        netlist.transistors(EXTRACTED, "integrator")
    with pytest.raises(ValueError):
        netlist.transistors(EXTRACTED + EXTRACTED.split("* cells", 1)[1], "preamp")
    with pytest.raises(ValueError):
        netlist.transistors(".subckt preamp A\nX0 a b c sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n", "preamp")
    with pytest.raises(ValueError):
        netlist.transistors(".subckt preamp A\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n", "preamp")


def test_probe_name():
    device = netlist.Mos("X17", "d1", "INP", "tail", "tail", "sky130_fd_pr__pfet_01v8_lvt")
    assert netlist.probe("x1", device) == "@m.x1.x17.msky130_fd_pr__pfet_01v8_lvt"


def table_log(rows):
    return "\n".join(f"device {name} {vds} {vdsat} {gm} {i}" for name, (vds, vdsat, gm, i) in rows.items()) + \
        "\ndevice table complete\n"


ROWS = {
    "X0": (0.30, -0.10, 80e-6, -5e-6),
    "X1": (-0.30, 0.10, 100e-6, 5e-6),
    "X2": (0.30, 0.10, 90e-6, 5e-6),
    "X3": (0.0, 0.05, 0.0, 0.0),
    "X4": (0.60, 0.20, 50e-6, 15e-6),
    "X6": (0.50, 0.25, 150e-6, 60e-6),
}


def test_figures_known_answer():
    devices = netlist.transistors(EXTRACTED, "preamp")
    found, worst = preamp_devices.figures(devices, preamp_devices.operating_points(table_log(ROWS), devices))
    assert found["pair_gm_id"] == pytest.approx(270e-6 / 15e-6)
    assert found["pair_fingers"] == 3
    # the dummy's zero margin is left out, and the pair's 200 mV is the worst
    assert found["devices"] == 5
    assert found["sat_margin_mv"] == pytest.approx(200.0)
    assert worst in ("X0", "X1", "X2")


def test_worst_margin_either_order():
    devices = netlist.transistors(EXTRACTED, "preamp")
    for low, high in (("X4", "X6"), ("X6", "X4")):
        rows = dict(ROWS)
        rows[low] = (0.20, 0.15, 50e-6, 15e-6)
        rows[high] = (0.80, 0.10, 50e-6, 15e-6)
        found, worst = preamp_devices.figures(devices, preamp_devices.operating_points(table_log(rows), devices))
        assert worst == low
        assert found["sat_margin_mv"] == pytest.approx(50.0)


def test_garbled_tables_fail():
    devices = netlist.transistors(EXTRACTED, "preamp")
    rows = dict(ROWS)
    del rows["X4"]
    with pytest.raises(ValueError):
        preamp_devices.operating_points(table_log(rows), devices)
    with pytest.raises(ValueError):
        preamp_devices.operating_points(table_log(ROWS).replace("device table complete", ""), devices)
    with pytest.raises(ValueError):
        preamp_devices.operating_points(table_log(ROWS).replace("device X2 0.3", "device X2 nan?"), devices)
    with pytest.raises(ValueError):
        preamp_devices.operating_points(table_log(ROWS) + "device X2 1 1 1 1\n", devices)
    no_pair = [d for d in devices if d.gate not in ("INP", "INN")]
    with pytest.raises(ValueError):
        preamp_devices.figures(no_pair, preamp_devices.operating_points(table_log(ROWS), devices))
