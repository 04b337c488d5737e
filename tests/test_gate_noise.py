import math

import pytest

from ebesync import gate_noise, phase


def test_one_nanovolt_at_one_ghz_per_volt():
    # S Kv^2 = 1 rad^2/s^2 per Hz, so L = 1 / (2 fm^2)
    assert gate_noise.phase_noise_dbc(1e-9, 1e9) == pytest.approx(-10 * math.log10(2e12))
    assert gate_noise.phase_noise_dbc(1e-9, -1e9) == pytest.approx(-123.0103, abs=1e-4)


def test_doubling_the_density_or_kv_adds_six_db():
    base = gate_noise.phase_noise_dbc(2e-9, 7e8)
    assert gate_noise.phase_noise_dbc(4e-9, 7e8) - base == pytest.approx(20 * math.log10(2))
    assert gate_noise.phase_noise_dbc(2e-9, 1.4e9) - base == pytest.approx(20 * math.log10(2))


def test_missing_density_or_kv_fails():
    for density, kv in ((0.0, 7e8), (math.nan, 7e8), (2e-9, 0.0)):
        with pytest.raises(phase.MeasurementError):
            gate_noise.phase_noise_dbc(density, kv)


def test_array_averages_the_own_term_only():
    assert gate_noise.array_dbc(-120.0, -300.0) == pytest.approx(-120.0 - 10 * math.log10(4))
    assert gate_noise.array_dbc(-300.0, -120.0) == pytest.approx(-120.0)
    assert gate_noise.array_dbc(-120.0, -120.0) == pytest.approx(-120.0 + 10 * math.log10(1.25))


# noise1 vectors as ngspice prints them with sqrnoise set, device totals followed by their parts
VECTORS = {
    "frequency": 1e6,
    "onoise_spectrum": 9.0e-18,
    "onoise_r.xdut.x1.xcore.xrgp.rbody": 1.0e-18,
    "onoise_r.xdut.x1.xcore.xrgp.rbody_thermal": 1.0e-18,
    "onoise_r.xdut.x1.xcore.xrgp.rbody_1overf": 0.0,
    "onoise_r.xdut.x1.xcore.xrgn.rbody": 1.0e-18,
    "onoise_r.xdut.x1.xcore.xrgn.rbody_thermal": 1.0e-18,
    "onoise.m.xdut.xbias.xmvg.msky130_fd_pr__nfet_01v8": 6.0e-18,
    "onoise.m.xdut.xbias.xmvg.msky130_fd_pr__nfet_01v8.id": 2.0e-18,
    "onoise.m.xdut.xbias.xmvg.msky130_fd_pr__nfet_01v8.1overf": 4.0e-18,
    "onoise_r.xdut.x2.xcore.xrgp.rbody": 0.5e-18,
    "onoise_rtune": 0.5e-18,
    "onoise_rtune_thermal": 0.5e-18,
}


def test_devices_are_split_and_add_up():
    devices = gate_noise.device_noise(VECTORS)
    assert len(devices) == 5
    own, shared, other = gate_noise.split(devices)
    assert sum(own.values()) == pytest.approx(2e-18)
    assert sum(shared.values()) == pytest.approx(6e-18)
    assert sorted(other) == ["onoise_r.xdut.x2.xcore.xrgp.rbody", "onoise_rtune"]


def test_total_that_does_not_add_up_fails():
    with pytest.raises(phase.MeasurementError):
        gate_noise.device_noise({**VECTORS, "onoise_spectrum": 1.2e-17})


def test_silent_gate_resistor_fails():
    vectors = {**VECTORS, "onoise_r.xdut.x1.xcore.xrgn.rbody": 0.0, "onoise_spectrum": 8.0e-18}
    with pytest.raises(phase.MeasurementError):
        gate_noise.split(gate_noise.device_noise(vectors))


def test_printed_vectors_are_read():
    text = "v(xdut.vg) = 1.1624e+00\nfrequency = 1.0000000000e+06\nonoise_spectrum = 9.9793e-18\nNote: done\n"
    assert gate_noise.noise_vectors(text) == {"v(xdut.vg)": 1.1624, "frequency": 1e6, "onoise_spectrum": 9.9793e-18}
