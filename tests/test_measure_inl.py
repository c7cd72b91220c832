import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from zebcolumn import inl
from zebcolumn.waveform import MeasurementError, read_table

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
EDGE = 100e-12
STEP = 2e-9
MID = EDGE / 2

LINE = 5e-6
SIGNAL_WINDOW = (1e-6, 2e-6)
RESET_WINDOW = (2.2e-6, 3.2e-6)
PIXEL_RESET = 2.6e-6
GAIN = 0.95
SWING = np.array([0.0, 62.5e-3, 125e-3, 187.5e-3, 250e-3])


def write_table(path, columns):
    data = np.column_stack(list(columns.values()))
    np.savetxt(path, data, fmt="% .9e", header="  ".join(columns), comments=" ")
    return path


def clock(time, windows):
    corner_times, corner_levels = [0.0], [0.0]
    for close, opening in windows:
        corner_times += [close, close + EDGE, opening, opening + EDGE]
        corner_levels += [0.0, VDD, VDD, 0.0]
    return np.interp(time, corner_times, corner_levels)


def track_and_hold(time, switch, source, tau=30e-9):
    decays = np.exp(-np.diff(time) / tau).tolist()
    closed = (switch[1:] > VDD / 2).tolist()
    held = [float(source[0])]
    for level, decay, tracking in zip(source[1:].tolist(), decays, closed):
        held.append(level + (held[-1] - level) * decay if tracking else held[-1])
    return np.array(held)


def readout_run(path, signal_levels, reset_levels, deviations=None):
    """One line per pixel after a flush line 0: the pixel output is sampled, the pixel reset, then sampled again."""
    signal_levels = np.concatenate([[1.0], signal_levels])
    reset_levels = np.concatenate([[1.0], reset_levels])
    deviations = np.concatenate([[0.0], np.zeros(len(signal_levels) - 1) if deviations is None else deviations])
    count = len(signal_levels)

    starts = LINE * np.arange(count)
    signal_windows = [(start + SIGNAL_WINDOW[0], start + SIGNAL_WINDOW[1]) for start in starts]
    reset_windows = [(start + RESET_WINDOW[0], start + RESET_WINDOW[1]) for start in starts]
    edges = [edge for window in signal_windows + reset_windows for edge in window] + list(starts + PIXEL_RESET)
    corners = [corner for edge in edges for corner in (edge, edge + MID, edge + EDGE, edge + 10e-9)]
    stop = count * LINE
    time = np.unique(np.round(np.concatenate([np.arange(0, stop, STEP), [stop], corners]) / 1e-13)) * 1e-13

    columns = {"time": time, "v(shs)": clock(time, signal_windows), "v(shr)": clock(time, reset_windows)}
    line = np.minimum((time // LINE).astype(int), count - 1)
    column = np.zeros_like(time)
    for pixel in range(1, count):
        reset = np.clip((time - starts[pixel] - PIXEL_RESET) / 10e-9, 0, 1)
        photodiode = signal_levels[pixel] + (reset_levels[pixel] - signal_levels[pixel]) * reset
        columns[f"v(xpix{pixel - 1}.diode)"] = photodiode
        selected = line == pixel
        column[selected] = 0.4 + GAIN * photodiode[selected] + deviations[pixel] * reset[selected]
    columns["v(out_sig)"] = track_and_hold(time, columns["v(shs)"], column)
    columns["v(out_rst)"] = track_and_hold(time, columns["v(shr)"], column)
    return write_table(path, columns)


def points_of(path, pixels=5, delay=100e-9):
    photodiodes = [f"v(xpix{pixel}.diode)" for pixel in range(pixels)]
    lines = list(range(1, pixels + 1))
    table = read_table(path)
    return inl.line_points(table, VDD, "v(shs)", "v(shr)", "v(out_sig)", "v(out_rst)", photodiodes, lines, delay)


# known answers

def test_deviations_from_the_end_point_line(tmp_path):
    path = readout_run(tmp_path / "run.dat", 1.0 - SWING, np.ones(5), deviations=[0, 1.0e-3, 0, -0.4e-3, 0])

    inputs, outputs = points_of(path)
    assert inputs == pytest.approx(SWING, abs=1e-7)
    result = inl.linearity(inputs, outputs)
    assert result.inl_pct == pytest.approx(1.0 / (GAIN * 250) * 100, rel=1e-3)
    assert result.gain == pytest.approx(GAIN, rel=1e-4)
    assert result.deviations_mv == pytest.approx([0, 1.0, 0, -0.4, 0], abs=1e-4)


def test_worst_deviation_last_and_negative(tmp_path):
    path = readout_run(tmp_path / "run.dat", 1.0 - SWING, np.ones(5), deviations=[0, 0.4e-3, 0, -1.0e-3, 0])

    figures = inl.linearity_figures(inl.linearity(*points_of(path)))
    assert figures["inl_pct"] == pytest.approx(1.0 / (GAIN * 250) * 100, rel=1e-3)
    assert figures["inl_point4_mv"] == pytest.approx(-1.0, abs=1e-4)
    assert list(figures) == ["inl_pct", "gain"] + [f"inl_point{index}_mv" for index in range(1, 6)]


def test_end_points_are_the_smallest_and_largest_input_not_the_first_and_last_line():
    inputs = np.array([0.125, 0.25, 0.0, 0.0625, 0.1875])
    outputs = GAIN * inputs + np.array([0.3e-3, 0.0, 0.0, 0.0, 0.0])

    result = inl.linearity(inputs, outputs)
    assert result.deviations_mv == pytest.approx([0.3, 0, 0, 0, 0], abs=1e-9)


def test_soft_reset_lag_is_in_the_probed_input_not_in_the_output(tmp_path):
    # the previous frame of each pixel sets its signal level, the reset after the sample keeps part of this frame
    programmed = SWING
    previous = np.array([100e-3, 0.0, 200e-3, 50e-3, 150e-3])
    signal_levels = (1.0 - 0.06 * previous) - programmed
    reset_levels = 1.0 - 0.06 * programmed
    path = readout_run(tmp_path / "run.dat", signal_levels, reset_levels)

    inputs, outputs = points_of(path)
    assert inl.linearity(inputs, outputs).inl_pct < 1e-3
    assert inl.linearity(programmed, outputs).inl_pct > 1.0


# refusals

@pytest.mark.parametrize(
    "inputs, outputs, message",
    [
        ([0.0, 0.25], [0.0, 0.24], "2 points"),
        ([0.0, 0.1, 0.2], [0.0, 0.1, 0.2], "input span 200.000 mV is outside"),
        ([0.0, 0.1, 0.1, 0.25], [0.0, 0.1, 0.1, 0.24], "within 0.0000 mV"),
        ([0.0, 0.1, 0.25], [0.0, -0.1, -0.24], "does not follow"),
    ],
)
def test_unusable_points_are_refused(inputs, outputs, message):
    with pytest.raises(MeasurementError, match=message):
        inl.linearity(inputs, outputs)


def test_output_of_the_wrong_sign_is_refused(tmp_path):
    path = readout_run(tmp_path / "run.dat", 1.0 - SWING, np.ones(5))

    inputs, outputs = points_of(path)
    with pytest.raises(MeasurementError, match="does not follow"):
        inl.linearity(inputs, -outputs)


# command line

def command(path, *extra):
    photodiodes = [f"v(xpix{pixel}.diode)" for pixel in range(5)]
    return [
        str(path), "--vdd", "1.8", "--shs", "v(shs)", "--shr", "v(shr)", "--out-sig", "v(out_sig)",
        "--out-rst", "v(out_rst)", "--diode", *photodiodes, "--lines", "1", "2", "3", "4", "5", *extra,
    ]


def test_command_line(tmp_path, capsys):
    path = readout_run(tmp_path / "run.dat", 1.0 - SWING, np.ones(5), deviations=[0, 1.0e-3, 0, -0.4e-3, 0])

    assert inl.main(command(path)) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "inl_pct = 0.421053"
    assert lines[1] == "gain = 0.95"

    assert inl.main(command(path, "--range", "0.5")) == 1
    assert inl.main(command(path)[:-1]) == 1
    assert inl.main(command(tmp_path / "absent.dat")) == 1
    assert inl.main(command(ROOT / "tests" / "cases" / "garbled.dat")) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "5 photodiode nodes for 4 lines" in captured.err


def test_module_exit_status(tmp_path):
    path = readout_run(tmp_path / "run.dat", 1.0 - SWING, np.ones(5))

    result = subprocess.run(
        [sys.executable, "-m", "zebcolumn.inl", *command(path, "--out-sig", "v(missing)")],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 1
    assert result.stdout == ""
    assert "no column v(missing)" in result.stderr
