"""Device noise reading and timing conversion tests"""

import numpy as np
import pytest

from qpll.model import device_noise


def raw_text(names, table, flags="real"):
    """An ngspice binary raw file of a noise sweep."""
    header = ["Title: * test", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, dtype="<f8").tobytes()


def sweep_file(path, devices=None):
    frequency = np.array([1e3, 1e4, 1e5, 1e6])
    devices = devices or {"n.xa.nsg13_lv_nmos": 3e-9, "r1": 4e-9}
    names = ["frequency", "inoise_spectrum"]
    columns = [frequency, np.full(4, 1e-9)]
    for device, level in devices.items():
        names += [f"onoise_{device}", f"onoise_{device}_thermal", f"onoise_{device}_body 1/f noise"]
        columns += [np.full(4, level), np.full(4, level * 0.6), np.full(4, level * 0.8)]
    names.append("onoise_spectrum")
    columns.append(np.full(4, np.sqrt(sum(level ** 2 for level in devices.values()))))
    path.write_bytes(raw_text(names, np.column_stack(columns)))
    return path


def test_noise_sweep_keeps_each_device_total(tmp_path):
    print("reading a noise sweep with per-device generators")
    run = device_noise.read_noise(sweep_file(tmp_path / "good.raw"))
    assert sorted(run.devices) == ["n.xa.nsg13_lv_nmos", "r1"]
    np.testing.assert_allclose(run.devices["r1"], 16e-18)
    np.testing.assert_allclose(run.output, 25e-18)
    np.testing.assert_allclose(sum(run.devices.values()), run.output)
    assert device_noise.summed(run, r"^n\.xa\.").tolist() == pytest.approx([9e-18] * 4)


def test_empty_noise_output_fails(tmp_path):
    print("an empty noise output")
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(device_noise.NoiseError):
        device_noise.read_noise(path)
    with pytest.raises(device_noise.NoiseError):
        device_noise.read_noise(tmp_path / "missing.raw")


def test_garbled_noise_output_fails(tmp_path):
    good = sweep_file(tmp_path / "good.raw").read_bytes()
    cases = {
        "truncated values": good[:-12],
        "no binary section": good.replace(b"Binary:\n", b"Values:\n"),
        "complex values": good.replace(b"Flags: real", b"Flags: complex"),
        "unreadable count": good.replace(b"No. Points: 4", b"No. Points: four"),
        "broken variable line": good.replace(b"\t1\tinoise_spectrum", b"\tone inoise_spectrum"),
        "text instead of a sweep": b"Error: no such vector onoise_spectrum\n",
    }
    for label, data in cases.items():
        print(f"garbled noise output: {label}")
        path = tmp_path / "bad.raw"
        path.write_bytes(data)
        with pytest.raises(device_noise.NoiseError):
            device_noise.read_noise(path)


def test_sweep_without_output_spectrum_fails(tmp_path):
    print("a raw file without onoise_spectrum")
    table = np.column_stack([[1e3, 1e4], [1.0, 1.0]])
    path = tmp_path / "partial.raw"
    path.write_bytes(raw_text(["frequency", "inoise_spectrum"], table))
    with pytest.raises(device_noise.NoiseError):
        device_noise.read_noise(path)


def test_non_finite_noise_fails(tmp_path):
    print("a sweep holding NaN")
    table = np.column_stack([[1e3, 1e4], [1.0, np.nan], [1.0, 1.0]])
    path = tmp_path / "nan.raw"
    path.write_bytes(raw_text(["frequency", "inoise_spectrum", "onoise_spectrum"], table))
    with pytest.raises(device_noise.NoiseError):
        device_noise.read_noise(path)


def test_static_edge_timing_against_known_noise_and_slew():
    print("1e-12 V^2/Hz to 1 GHz on a node slewing at 10 V/ns")
    frequency = np.linspace(1e3, 1e9, 10001)
    noise = np.full(frequency.size, 1e-12)
    variance = device_noise.static_edge_variance(frequency, noise, 1e10)
    # (1e-12 (1e9 - 1e3) V^2) / (1e10 V/s)^2
    assert variance == pytest.approx(1e-3 * (1 - 1e-6) / 1e20, rel=1e-9)
    assert device_noise.static_edge_variance(frequency, noise, 2e10) == pytest.approx(variance / 4, rel=1e-12)
    assert device_noise.static_edge_variance(frequency, noise, -1e10) == pytest.approx(variance, rel=1e-12)


def test_timing_psd_of_an_edge_sequence():
    print("3.16 ps per edge at 150 MHz")
    level = device_noise.timing_psd(1e-23, 150e6)
    assert level == pytest.approx(2e-23 / 150e6, rel=1e-12)
    frequency = np.linspace(0, 75e6, 1001)
    integral = np.trapezoid(np.full(frequency.size, level), frequency)
    assert integral == pytest.approx(1e-23, rel=1e-9)
    with pytest.raises(device_noise.NoiseError):
        device_noise.timing_psd(1e-23, 0)


def test_twice_the_slew_quarters_the_timing_psd():
    print("the timing PSD against the slew")
    frequency = np.geomspace(1e3, 1e11, 81)
    noise = 1e-14 / (1 + (frequency / 1e9) ** 2)
    slow = device_noise.timing_psd(device_noise.static_edge_variance(frequency, noise, 5e9), 2.4e9)
    fast = device_noise.timing_psd(device_noise.static_edge_variance(frequency, noise, 1e10), 2.4e9)
    assert slow / fast == pytest.approx(4, rel=1e-12)


def test_dynamic_edge_collects_white_noise_over_its_window():
    print("white noise current over a 40 ps window")
    frequency = np.geomspace(1e3, 1e13, 20001)
    current = np.full(frequency.size, 1e-23)
    variance = device_noise.dynamic_edge_variance(frequency, current, 50e-6, 40e-12)
    assert variance == pytest.approx(1e-23 * 40e-12 / 2 / 50e-6 ** 2, rel=2e-3)
    assert device_noise.dynamic_edge_variance(frequency, current, 100e-6, 40e-12) == pytest.approx(variance / 4)
    with pytest.raises(device_noise.NoiseError):
        device_noise.dynamic_edge_variance(frequency, current, 0.0, 40e-12)


def test_gated_noise_keeps_the_duty_of_white_and_its_square_of_baseband():
    print("a pump on for 2.25 % of the cycle")
    frequency = np.geomspace(1e3, 1e9, 61)
    duty = 0.0225
    white = device_noise.switched_psd(frequency, frequency, np.full(61, 1e-21), np.full(61, 1e-25), duty, 150e6)
    np.testing.assert_allclose(white, duty * 1e-21 + (1 - duty) * 1e-25, rtol=1e-9)
    baseband = np.where(frequency < 10e6, 1e-21, 0.0)
    gated = device_noise.switched_psd(frequency, frequency, baseband, np.zeros(61), duty, 150e6)
    low = frequency < 5e6
    np.testing.assert_allclose(gated[low], duty ** 2 * 1e-21, rtol=1e-6)
    with pytest.raises(device_noise.NoiseError):
        device_noise.switched_psd(frequency, frequency, baseband, baseband, 1.5, 150e6)


def test_edge_snapshots_walk_back_along_the_chain():
    print("two inverters: the first stage's edge just before the second's")
    time = np.arange(0, 4e-9, 1e-12)
    first = np.where(time < 2.5e-9, 0.6 + 0.6 * np.tanh((time - 1.0e-9) / 20e-12),
                     0.6 - 0.6 * np.tanh((time - 3.0e-9) / 20e-12))
    second = np.where(time < 2.5e-9, 0.6 - 0.6 * np.tanh((time - 1.05e-9) / 15e-12),
                      0.6 + 0.6 * np.tanh((time - 3.05e-9) / 15e-12))
    waves = {"time": time, "vdd": np.full(time.size, 1.2), "a": 1.2 - first, "b": first, "c": second}
    chain = (device_noise.inverter("test", "one", "a", "b", "rise"),
             device_noise.inverter("test", "two", "b", "c", "fall"))
    path = device_noise.EdgePath("test", "none", "input_time", 150e6, 4e-9, 1e-12, 0.5e-9, 0.0, (("test", "none"),),
                                 (chain,))
    snapshots = device_noise.edge_snapshots(waves, path)
    assert snapshots[chain[1]].time_s == pytest.approx(1.05e-9, abs=1e-13)
    assert snapshots[chain[0]].time_s == pytest.approx(1.00e-9, abs=1e-13)
    assert snapshots[chain[0]].slew == pytest.approx(0.6 / 20e-12, rel=5e-3)
    assert snapshots[chain[1]].slew == pytest.approx(-0.6 / 15e-12, rel=5e-3)
    assert snapshots[chain[0]].held["a"] == pytest.approx(0.6, abs=1e-3)


def test_entries_reject_bad_spectra():
    print("a noise entry with a negative PSD or falling frequencies")
    with pytest.raises(device_noise.NoiseError):
        device_noise.entry("bad", "qpll_pfd", "input_time", [1e3, 1e4], [1e-30, -1e-30])
    with pytest.raises(device_noise.NoiseError):
        device_noise.entry("bad", "qpll_pfd", "input_time", [1e4, 1e3], [1e-30, 1e-30])
    item = device_noise.entry("good", "qpll_pfd", "input_time", np.array([1e3, 1e4]), np.array([1e-30, 2e-30]))
    assert item == {"name": "good", "block": "qpll_pfd", "kind": "input_time", "freq_hz": [1e3, 1e4],
                    "psd": [1e-30, 2e-30]}
