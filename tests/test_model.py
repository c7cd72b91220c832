import math

import numpy as np
import pytest

from zebcolumn import model, model_bench
from zebcolumn.waveform import MeasurementError

KT_300 = 1.380649e-23 * 300.15


# equations

def test_column_settles_exponentially_without_slew():
    error = model.column_settling_error(0.1, 20e-9, 1e-12, 1e-6, 1e4)
    assert error == pytest.approx(0.1 * math.exp(-2), rel=1e-9)


def test_column_slews_down_to_its_linear_range():
    # 0.4 V of the 0.5 V step slews at 1 V/us, the last 0.1 V settles for one time constant
    error = model.column_settling_error(-0.5, 0.5e-6, 1e-12, 1e-6, 1e5)
    assert error == pytest.approx(0.1 * math.exp(-1), rel=1e-9)


def test_rising_column_does_not_slew():
    error = model.column_settling_error(0.5, 0.5e-6, 1e-12, 1e-6, 1e5)
    assert error == pytest.approx(0.5 * math.exp(-5), rel=1e-9)


def test_column_still_slewing_at_the_opening():
    assert model.column_settling_error(-0.5, 0.2e-6, 1e-12, 1e-6, 1e5) == pytest.approx(0.3, rel=1e-9)


def test_acquisition_error_through_the_switch():
    assert model.acquisition_error(-0.2, 10e-9, 2e3, 1e-12) == pytest.approx(0.2 * math.exp(-5), rel=1e-9)


def test_pedestal_keeps_the_sign_of_the_charge():
    assert model.pedestal(-0.5e-15, 1e-12) == pytest.approx(-0.5e-3, rel=1e-12)
    assert model.pedestal(0.5e-15, 0.5e-12) == pytest.approx(1e-3, rel=1e-12)


def test_droop_is_leakage_over_hold_capacitance():
    assert model.droop(2e-12, 20e-6, 1e-12) == pytest.approx(40e-6, rel=1e-12)
    assert model.droop(-1e-12, 20e-6, 0.5e-12) == pytest.approx(-40e-6, rel=1e-12)


def test_ktc_noise_of_one_picofarad():
    assert model.ktc_noise(27, 1e-12) == pytest.approx(math.sqrt(KT_300 / 1e-12), rel=1e-9)
    assert model.ktc_noise(27, 1e-12) == pytest.approx(64.37e-6, rel=1e-3)


def test_sampled_follower_noise_counts_its_source():
    equal = model.sampled_follower_noise(27, 1e-12, 1e-4, 1e-4)
    alone = model.sampled_follower_noise(27, 1e-12, 1e-4, 0.0)
    assert equal == pytest.approx(math.sqrt(4 / 3 * KT_300 / 1e-12), rel=1e-9)
    assert equal / alone == pytest.approx(math.sqrt(2), rel=1e-9)


# block runs with known parameters: pixel gain 0.8, follower gain 1, C_H 1 pF, column 5 pF

def write_table(path, names, columns):
    rows = [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


@pytest.fixture
def blocks(tmp_path):
    diode = np.arange(0.5, 1.8001, 0.005)
    column = 0.8 * (diode - 0.7)
    current = np.full_like(diode, -5e-6)
    gate = np.full_like(diode, 0.62)
    names = ["v-sweep", "v(col)", "i(vdrain)", "mirror_gate"]
    write_table(tmp_path / "pixel_transfer.dat", names, [diode, column, current, gate])
    write_table(tmp_path / "pixel_push.dat", names, [diode, column + 50e-9 * 8e3, current, gate])
    write_table(tmp_path / "pixel_load_step.dat", names, [diode, column, current - 0.25e-6, gate + 5e-3])
    (tmp_path / "column_blocks.txt").write_text(
        "push 0 5e-08\nload_reference_step 0 5e-08\ncharge_column 0.5 -1e-12\ncolumn_step 0.5 0.2\n")

    hold = np.arange(0.05, 1.6001, 0.005)
    output = hold + 0.9
    supply = np.full_like(hold, -20e-6)
    bias = np.full_like(hold, 1.0)
    names = ["v-sweep", "v(transfer_signal)", "v(transfer_reset)", "i(vdd_transfer)", "v(ibias_transfer)"]
    write_table(tmp_path / "follower_transfer.dat", names, [hold, output, output, supply, bias])
    write_table(tmp_path / "follower_push.dat", names, [hold, output + 5e-3, output + 5e-3, supply, bias])
    write_table(tmp_path / "follower_bias_step.dat", names,
                [hold, output, output, supply - 1.0e-6, bias - 0.01])

    lines = ["column_step 0 0.02", "leak_time 0 1e-05", "follower_push 0 5e-07", "follower_bias_step 0 2e-07"]
    for level in np.arange(0.1, 0.91, 0.2):
        lines += [f"tau_signal {level:.2f} 2e-09", f"tau_reset {level:.2f} 2e-09"]
        lines += [f"charge_signal {level:.2f} -2.02e-14", f"charge_reset {level:.2f} -2.02e-14",
                  f"charge_open {level:.2f} -2e-16", f"charge_next {level:.2f} -2e-14", f"pedestal_signal {level:.2f} -5e-04",
                  f"pedestal_reset {level:.2f} -4e-04", f"drift_signal {level:.2f} 1e-05",
                  f"drift_reset {level:.2f} 1e-05"]
    (tmp_path / "core_blocks.txt").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_parameters_from_block_runs(blocks):
    read = model.read_blocks(blocks, 27)
    assert read.column_capacitance == pytest.approx(5e-12, rel=1e-9)
    assert read.pixel.slope(1.2) == pytest.approx(0.8, rel=1e-6)
    assert read.pixel_resistance(1.2) == pytest.approx(8e3, rel=1e-6)
    assert read.load_current(1.2) == pytest.approx(5e-6, rel=1e-9)
    assert read.load_transconductance(1.2) == pytest.approx(5e-5, rel=1e-6)
    hold = read.holds["signal"]
    assert hold.capacitance(0.5) == pytest.approx(1e-12, rel=1e-9)
    assert hold.resistance(0.5) == pytest.approx(2e3, rel=1e-9)
    assert hold.charge(0.5) == pytest.approx(-0.5e-15, rel=1e-9)
    assert hold.leakage(0.5) == pytest.approx(1e-12, rel=1e-9)
    assert read.follower_transconductance["signal"](0.5) == pytest.approx(1e-4, rel=1e-6)
    assert read.source_transconductance["signal"](0.5) == pytest.approx(4e-5, rel=1e-6)
    assert read.next_capacitance(0.5) == pytest.approx(1e-12, rel=1e-9)


def test_double_sampled_output_of_a_known_line(blocks):
    column = model.Model(model.read_blocks(blocks, 27))
    timing = model.Timing(select=0.0, signal_close=0.02e-6, signal_open=1.04e-6, reset_close=1.62e-6,
                          reset_open=2.62e-6, read=4.04e-6)
    output = column.double_sampled(1.175, 1.3, timing, start_column=0.48, previous_signal=0.48, previous_reset=0.48)
    # gain 0.8 on 125 mV, pedestals -0.4 and -0.5 mV, droop 1 V/s over 1.42 and 3 us
    expected = 0.8 * 0.125 + (-0.4e-3 + 0.5e-3) + (1.42e-6 - 3.0e-6)
    assert output == pytest.approx(expected, abs=1e-8)


def test_model_figures_of_known_blocks(blocks):
    column = model.Model(model.read_blocks(blocks, 27))
    timing = model.Timing(0.0, 0.02e-6, 1.04e-6, 1.62e-6, 2.62e-6, 4.04e-6)
    figures = column.figures(1.3, timing)
    assert figures["pedestal_signal_mv"] == pytest.approx(-0.5, rel=1e-6)
    assert figures["droop_mv"] == pytest.approx(0.02, rel=1e-6)
    assert figures["ktc_uv"] == pytest.approx(1e6 * math.sqrt(2 * KT_300 / 1e-12), rel=1e-6)
    assert figures["gain"] == pytest.approx(0.8, rel=1e-6)


def test_linearity_of_a_linear_column_is_flat(blocks):
    column = model.Model(model.read_blocks(blocks, 27))
    timing = model.Timing(0.0, 0.02e-6, 1.04e-6, 1.62e-6, 2.62e-6, 4.04e-6)
    swings, outputs, deviation = column.linearity(1.3, timing, 0.48, 0.48, 0.48, count=11)
    assert len(swings) == 11
    assert outputs[-1] - outputs[0] == pytest.approx(0.8 * 0.25, rel=1e-6)
    assert np.abs(deviation).max() < 1e-4


def test_noise_budget_of_known_blocks(blocks):
    column = model.Model(model.read_blocks(blocks, 27))
    budget = column.noise_budget(1.3)
    ktc = math.sqrt(KT_300 / 1e-12)
    assert budget["signal hold kT/C"] == pytest.approx(ktc, rel=1e-6)
    # 8 kohm gives gm 125 uS against a 50 uS load, sampled on 5 pF and 1 pF
    pixel = math.sqrt(2 / 3 * KT_300 / 6e-12 * (1 + 50e-6 / 125e-6))
    assert budget["pixel follower and column load, reset sample"] == pytest.approx(pixel, rel=1e-5)
    follower = math.sqrt(2 / 3 * KT_300 / 1e-12 * (1 + 0.4))
    assert budget["signal follower and its source, next-stage sample"] == pytest.approx(follower, rel=1e-5)
    assert budget["reset next-stage kT/C"] == pytest.approx(ktc, rel=1e-6)
    assert len(budget) == 8


def test_missing_block_run_fails(blocks):
    (blocks / "pixel_push.dat").unlink()
    with pytest.raises(MeasurementError):
        model.read_blocks(blocks, 27)


def test_garbled_block_run_fails(blocks):
    path = blocks / "core_blocks.txt"
    path.write_text(path.read_text().replace("tau_signal 0.30 2e-09", "tau_signal 0.30 2e-0x"))
    with pytest.raises(MeasurementError):
        model.read_blocks(blocks, 27)


def test_short_block_line_fails(blocks):
    path = blocks / "column_blocks.txt"
    path.write_text(path.read_text().replace("charge_column 0.5 -1e-12", "charge_column -1e-12"))
    with pytest.raises(MeasurementError):
        model.read_blocks(blocks, 27)


def test_level_outside_the_runs_fails(blocks):
    read = model.read_blocks(blocks, 27)
    with pytest.raises(MeasurementError):
        read.holds["signal"].capacitance(1.2)


def test_main_refuses_a_missing_line(blocks, capsys):
    assert model.main([str(blocks), "--temperature", "27"]) == 1
    assert "midscale_line.txt" in capsys.readouterr().err


def test_deck_errors_catch_a_failed_measure():
    lines = ["block tau_signal 0.3 1e-09", " meas tran signal_after find v(xsignal.hold_s) at=4.2e-05 failed!",
             "Error: no such vector", "charge_signal = -2.1e-14"]
    assert model_bench.deck_errors(lines) == lines[1:3]
    assert model_bench.deck_errors(lines[:1] + lines[3:]) == []
