import numpy as np
import pytest

from ebesync import phase, stress

LIBRARY = """
.subckt pair vdd vss a b
XM1 a b tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
XM2 b a tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2
XR1 tail vss vss sky130_fd_pr__res_high_po W=0.35 L=10
XH1 a vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1
.ends pair
.subckt cell vdd vss a b
xp vdd vss a b pair
XMS vss a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2
.ends cell
"""
BENCH = """
* a bench
x1 vdd 0 na nb cell
.subckt other x y
x1 x y z cell
.ends other
"""


def test_hierarchy_names_and_thin_oxide_only():
    library = LIBRARY + ".subckt element vdd vss a b\nxc vdd vss a b cell\n.ends element\n"
    found = stress.element_devices([library], BENCH.replace("x1 vdd 0 na nb cell", "x1 vdd 0 na nb element"))
    names = {device.name: device for device in found}
    assert set(names) == {"x1.xc.xp.xm1", "x1.xc.xp.xm2", "x1.xc.xms"}
    first = names["x1.xc.xp.xm1"]
    assert (first.drain, first.gate, first.source) == ("na", "nb", "x1.xc.xp.tail")
    assert (names["x1.xc.xms"].drain, names["x1.xc.xms"].gate) == ("0", "na")


def test_a_bench_without_the_element_fails():
    with pytest.raises(phase.MeasurementError):
        stress.element_devices([LIBRARY], "x2 vdd 0 na nb element\n")


def test_a_port_count_mismatch_fails():
    library = LIBRARY + ".subckt element vdd vss a b\nxc vdd vss a cell\n.ends element\n"
    with pytest.raises(phase.MeasurementError):
        stress.element_devices([library], "x1 vdd 0 na nb element\n")


def waves():
    time = np.linspace(0.0, 10e-9, 2001)
    carrier = np.sin(2 * np.pi * 1e9 * time)
    return {
        "time": time,
        "vdd": np.full(time.shape, 1.8),
        "a": 1.8 + 0.5 * carrier,
        "b": 1.8 - 0.5 * carrier,
        "tail": np.full(time.shape, 0.3),
    }


def two_devices(order):
    devices = [stress.Device("pair_a", "a", "b", "tail"), stress.Device("follower", "vdd", "a", "0")]
    return devices if order else devices[::-1]


@pytest.mark.parametrize("order", [True, False])
def test_worst_is_the_largest_in_either_order(order):
    (volts, name, kind), largest, _ = stress.worst(waves(), two_devices(order), [(0.0, 10e-9)])
    # follower: gate at 1.8 + 0.5 to a grounded source
    assert (name, kind) == ("follower", "vgs")
    assert volts == pytest.approx(2.3, abs=2e-3)
    # pair: gate to drain is twice the 0.5 V swing, drain to the 0.3 V tail at most 2.0 V
    assert largest["vgd"][1] == "pair_a"
    assert largest["vgd"][0] == pytest.approx(1.0, abs=2e-3)
    assert largest["vds"][1] == "pair_a"
    assert largest["vds"][0] == pytest.approx(2.0, abs=2e-3)


def test_only_the_windows_are_judged():
    columns = waves()
    columns["tail"] = columns["tail"].copy()
    columns["tail"][columns["time"] > 8e-9] = -3.0
    devices = [stress.Device("pair_a", "a", "b", "tail")]
    (volts, _, _), _, _ = stress.worst(columns, devices, [(0.0, 5e-9)])
    assert volts == pytest.approx(2.0, abs=2e-3)
    (volts, _, _), _, _ = stress.worst(columns, devices, [(0.0, 5e-9), (9e-9, 10e-9)])
    assert volts == pytest.approx(5.3, abs=2e-3)


def test_a_missing_node_fails():
    columns = waves()
    del columns["tail"]
    with pytest.raises(phase.MeasurementError):
        stress.worst(columns, two_devices(True), [(0.0, 10e-9)])


def test_an_empty_window_fails():
    with pytest.raises(phase.MeasurementError):
        stress.worst(waves(), two_devices(True), [(20e-9, 30e-9)])


def test_read_nodes(tmp_path):
    path = tmp_path / "stress.txt"
    path.write_text("time v(x1.xcore.tail) v(vdd)\n0 0.3 1.8\n1e-9 0.31 1.8\n2e-9 0.32 1.79\n")
    columns = stress.read_nodes(path)
    assert columns["x1.xcore.tail"][2] == pytest.approx(0.32)
    assert columns["vdd"][2] == pytest.approx(1.79)


def test_garbled_or_missing_waves_fail(tmp_path):
    path = tmp_path / "stress.txt"
    path.write_text("time v(vdd)\n0 1.8\n1e-9 one\n")
    with pytest.raises(phase.MeasurementError):
        stress.read_nodes(path)
    with pytest.raises(phase.MeasurementError):
        stress.read_nodes(tmp_path / "absent.txt")


def test_by_block_takes_each_blocks_largest():
    each = {"x1.xcore.xmt": 1.9, "x1.xcore.xmp_a": 1.2, "x1.xbuf.xmf_p": 1.4, "x1.xbuf.xms_p": 1.6}
    assert stress.by_block(each) == {"xcore": 1.9, "xbuf": 1.6}
    assert stress.by_block(dict(reversed(list(each.items())))) == {"xcore": 1.9, "xbuf": 1.6}
