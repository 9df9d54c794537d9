"""Tuning measurement tests"""

import numpy as np
import pytest

from qpll import tuning


def sine(frequency, phase=0.3, duration=4e-9, step=2e-12, offset=0.0):
    time = np.arange(0, duration, step)
    return time, 0.4 * np.sin(2 * np.pi * frequency * time + phase) + offset


def test_frequency_of_a_known_sine():
    print("measuring a 4.8 GHz sine")
    time, signal = sine(4.8e9)
    assert tuning.frequency(time, signal) == pytest.approx(4.8e9, rel=1e-4)


def test_frequency_catches_a_factor_of_two():
    time, signal = sine(2.4e9)
    measured = tuning.frequency(time, signal)
    assert measured == pytest.approx(2.4e9, rel=1e-4)
    assert measured != pytest.approx(4.8e9, rel=0.1)


def test_rising_crossings_keep_their_edge():
    time, signal = sine(1e9, phase=0.0, duration=3e-9, step=1e-12)
    rising = tuning.rising_crossings(time, signal)
    falling = tuning.rising_crossings(time, -signal)
    assert rising[0] == pytest.approx(1e-9, abs=2e-12)
    assert falling[0] == pytest.approx(0.5e-9, abs=2e-12)


def test_flat_signal_raises():
    time = np.arange(0, 4e-9, 2e-12)
    with pytest.raises(ValueError):
        tuning.frequency(time, np.full_like(time, 0.2))


def test_offset_sine_without_crossings_raises():
    time, signal = sine(4.8e9, offset=0.5)
    with pytest.raises(ValueError):
        tuning.frequency(time, signal)


def test_garbled_input_raises():
    with pytest.raises(ValueError):
        tuning.rising_crossings(np.arange(5.0), np.arange(4.0))


def test_settled_frequency_extrapolates_an_exponential():
    print("extrapolating a settling frequency")
    final, start, ratio = 4.80e9, 4.78e9, 0.5
    windows = [final + (start - final) * ratio ** k for k in range(3)]
    assert tuning.settled_frequency(*windows) == pytest.approx(final, rel=1e-9)
    windows = [final - (start - final) * ratio ** k for k in range(3)]
    assert tuning.settled_frequency(*windows) == pytest.approx(final, rel=1e-9)


def test_settled_frequency_keeps_the_last_window_when_not_settling():
    assert tuning.settled_frequency(4.80e9, 4.81e9, 4.80e9) == 4.80e9
    assert tuning.settled_frequency(4.80e9, 4.80e9, 4.81e9) == 4.81e9


def test_settled_frequency_is_continuous_at_the_ratio_clamp():
    below = tuning.settled_frequency(4.800e9, 4.810e9, 4.810e9 + 0.79e7)
    above = tuning.settled_frequency(4.800e9, 4.810e9, 4.810e9 + 0.81e7)
    # a 0.2 MHz change of the last window moves the estimate by a few MHz, not by the 30 MHz correction
    assert 0 < above - below < 4e6
    assert tuning.settled_frequency(4.80e9, 4.81e9, 4.83e9) == pytest.approx(4.83e9 + 4 * 0.02e9)


def hand_table():
    # three bands, a step of 50 then 60 MHz at 0.6 V, unequal reach in each half
    return {
        0: {0.3: 4.600e9, 0.45: 4.630e9, 0.6: 4.650e9, 0.75: 4.670e9, 0.9: 4.685e9},
        1: {0.3: 4.655e9, 0.45: 4.680e9, 0.6: 4.700e9, 0.75: 4.725e9, 0.9: 4.740e9},
        2: {0.3: 4.720e9, 0.45: 4.740e9, 0.6: 4.760e9, 0.75: 4.790e9, 0.9: 4.800e9},
    }


def test_overlap_of_adjacent_bands():
    print("checking overlap and reach on a hand-made table")
    # band 0 top 4.685 against band 1 bottom 4.655, band 1 top 4.740 against band 2 bottom 4.720
    assert tuning.least_overlap(hand_table()) == pytest.approx(20e6)
    table = hand_table()
    table[0], table[1] = table[1], table[0]
    assert tuning.least_overlap(table) < 0


def test_band_steps_and_reach():
    table = hand_table()
    assert tuning.band_steps(table) == pytest.approx([50e6, 60e6])
    low, high = tuning.reach_ratios(table)
    # least low-half reach 40 MHz (band 2), least high-half reach 35 MHz (band 0), largest step 60 MHz
    assert low == pytest.approx(40 / 60)
    assert high == pytest.approx(35 / 60)


def test_choose_band_nearest_the_target():
    assert tuning.choose_band(hand_table(), 4.76e9) == 2
    assert tuning.choose_band(hand_table(), 4.69e9) == 1


def test_gain_curve_in_both_orders():
    voltages, gains = tuning.gain_curve([0.3, 0.6, 0.9], [4.70e9, 4.76e9, 4.79e9])
    assert voltages == pytest.approx([0.45, 0.75])
    assert gains == pytest.approx([200e6, 100e6])
    voltages, gains = tuning.gain_curve([0.9, 0.6, 0.3], [4.79e9, 4.76e9, 4.70e9])
    assert gains == pytest.approx([200e6, 100e6])


def test_deck_rejects_a_band_out_of_range():
    with pytest.raises(ValueError):
        tuning.vco_deck("", 16, 0.6, 0.6, use_bias_cell=False)


def write_point(path, frequency, columns=7, amplitude=0.4):
    time = np.arange(0, 12e-9, 2e-12)
    half = amplitude / 2 * np.sin(2 * np.pi * frequency * time)
    table = np.column_stack([time, 0.6 + half, 0.6 - half, np.full_like(time, 0.8), np.full_like(time, 1.2),
                             np.full_like(time, 1.05), np.full_like(time, -3e-3)])[:, :columns]
    np.savetxt(path, table, header="time tank_p tank_n top vdd vvar i", comments="")


def test_measure_vco_reads_a_known_point(tmp_path):
    print("measuring a 4.8 GHz tuning point from its data file")
    write_point(tmp_path / "b8.txt", 4.8e9)
    result = tuning.measure_vco(tmp_path / "b8.txt", 8, 0.6, use_bias_cell=True)
    assert result["freq_hz"] == pytest.approx(4.8e9, rel=1e-4)
    assert result["swing_vpk"] == pytest.approx(0.4, rel=1e-3)
    assert result["tail_vds_v"] == pytest.approx(0.4, rel=2e-3)
    assert result["supply_ma"] == pytest.approx(3.0, rel=2e-3)


@pytest.mark.parametrize("case", ["six columns", "no oscillation"])
def test_measure_vco_garbled_point_raises(tmp_path, case):
    print(f"{case}: expect an error")
    if case == "six columns":
        write_point(tmp_path / "point.txt", 4.8e9, columns=6)
    else:
        write_point(tmp_path / "point.txt", 4.8e9, amplitude=0.01)
    with pytest.raises(tuning.ngspice.SimulationError):
        tuning.measure_vco(tmp_path / "point.txt", 8, 0.6)
