import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from zebcolumn import settling
from zebcolumn.settling import Check, Gain, Sample, settling_errors
from zebcolumn.waveform import MeasurementError, read_table

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
EDGE = 100e-12
STEP = 2e-9
STOP = 15e-6
MID = EDGE / 2

# the signal sample, shs group, closes at 5 and 12 us, the reset sample, shr group, at 7 us
SIGNAL_WINDOWS = [(5e-6, 6e-6), (12e-6, 13e-6)]
RESET_WINDOWS = [(7e-6, 8e-6)]

SAMPLES = [
    Sample("v(shr)", "v(shr_ref)", "v(hold_r)", "v(hold_r_ref)"),
    Sample("v(shs)", "v(shs_ref)", "v(hold_s)", "v(hold_s_ref)"),
]


def write_table(path, columns):
    data = np.column_stack(list(columns.values()))
    np.savetxt(path, data, fmt="% .9e", header="  ".join(columns), comments=" ")
    return path


def time_grid(edges):
    corners = np.concatenate([[edge, edge + MID, edge + EDGE] for edge in edges])
    ticks = np.concatenate([np.arange(0, STOP, STEP), [STOP], corners])
    return np.unique(np.round(ticks / 1e-13)) * 1e-13


def clock(time, windows, high=False):
    """Switch control closed over every (close, open) window, with None for a switch closed from the start."""
    corner_times, corner_levels = [0.0], [VDD if high else 0.0]
    edges = [(close, VDD) for close, _ in windows if close is not None] + [(opening, 0.0) for _, opening in windows]
    edges.sort()
    for edge, level in edges:
        corner_times += [edge, edge + EDGE]
        corner_levels += [corner_levels[-1], level]
    return np.interp(time, corner_times, corner_levels)


def settle(time, windows, targets, start, residuals):
    """Hold node that settles exponentially in every window and is left the given residual off its target."""
    node = np.full_like(time, start)
    held = start
    for (close, opening), target, residual in zip(windows, targets, residuals):
        close, opening = close + MID, opening + MID
        tau = (opening - close) / np.log((held - target) / residual)
        tracking = (time >= close) & (time <= opening)
        node[tracking] = target + (held - target) * np.exp(-(time[tracking] - close) / tau)
        held = target + residual
        node[time > opening] = held
    return node


def column_run(
    path, residuals=(-0.8e-3, -0.5e-3, 0.3e-3), reference_close=6.5e-6, reference_open=13e-6,
    drift=0.0, reset_pulse=None,
):
    """Signal and reset samples of the DUT next to references that track for far longer."""
    signal_first, reset_residual, signal_second = residuals
    reference_windows = [(None, 6e-6), (reference_close, reference_open)]
    time = time_grid([edge for window in SIGNAL_WINDOWS + RESET_WINDOWS + reference_windows[1:] for edge in window])

    reference = np.where(time < reference_close + MID, 0.9, 0.75 + 0.15 * np.exp(-(time - reference_close) / 50e-9))
    reference += drift * time
    pulse = np.zeros_like(time)
    if reset_pulse is not None:
        rise, fall = reset_pulse
        pulse = clock(time, [(rise, fall)])
        kicked = time > fall + MID
        reference[kicked] += 5e-3 * np.exp(-(time[kicked] - fall - MID) / 50e-9)

    columns = {
        "time": time,
        "v(shs)": clock(time, SIGNAL_WINDOWS),
        "v(shs_ref)": clock(time, reference_windows, high=True),
        "v(hold_s)": settle(time, SIGNAL_WINDOWS, [0.9, 0.75], 0.6, [signal_first, signal_second]),
        "v(hold_s_ref)": reference,
        "v(shr)": clock(time, RESET_WINDOWS),
        "v(shr_ref)": clock(time, [(None, 8e-6)], high=True),
        "v(hold_r)": settle(time, RESET_WINDOWS, [0.5], 0.3, [reset_residual]),
        "v(hold_r_ref)": np.full_like(time, 0.5),
        "v(rst)": pulse,
        "v(drifting_ref)": 0.9 + 1e3 * time,
    }
    return read_table(write_table(path, columns))


def errors_of(table, **options):
    return settling_errors(table, VDD, SAMPLES, **options)


# known answers

def test_errors_in_time_order_with_the_worst_first(tmp_path):
    table = column_run(tmp_path / "run.dat", residuals=(-0.8e-3, -0.5e-3, 0.3e-3))

    errors = errors_of(table)
    assert errors == pytest.approx([-0.8, -0.5, 0.3], abs=1e-5)
    figures = settling.settling_figures("settle_error_mv", errors)
    assert figures["settle_error_mv"] == pytest.approx(0.8, abs=1e-5)


def test_worst_error_last(tmp_path):
    table = column_run(tmp_path / "run.dat", residuals=(-0.3e-3, -0.5e-3, 0.8e-3))

    figures = settling.settling_figures("settle_error_mv", errors_of(table))
    expected = {
        "settle_error_mv": 0.8,
        "settle_error_mv_sample1": -0.3,
        "settle_error_mv_sample2": -0.5,
        "settle_error_mv_sample3": 0.8,
    }
    assert figures == pytest.approx(expected, abs=1e-5)


# reference rules

def test_reference_still_moving_1_mv_per_us_is_refused(tmp_path):
    table = column_run(tmp_path / "run.dat", drift=1e-3 / 1e-6)

    with pytest.raises(MeasurementError, match="sample 1 .* moved 4.98"):
        errors_of(table)


def test_reference_opening_at_another_instant_is_refused(tmp_path):
    table = column_run(tmp_path / "run.dat", reference_open=13e-6 + 10e-9)

    with pytest.raises(MeasurementError, match=r"v\(shs_ref\) opens at 13.01.* does not open within 2 ns"):
        errors_of(table)


def test_reference_closed_for_less_than_the_window_is_refused(tmp_path):
    table = column_run(tmp_path / "run.dat", reference_close=9e-6)

    with pytest.raises(MeasurementError, match="sample 3 .* closed for 4.000 us"):
        errors_of(table)


def test_reset_pulse_in_the_window_needs_its_quiet_column(tmp_path):
    table = column_run(tmp_path / "run.dat", reset_pulse=(12.2e-6, 12.3e-6))

    with pytest.raises(MeasurementError, match="sample 3 .* moved"):
        errors_of(table)
    assert errors_of(table, quiet=["v(rst)"]) == pytest.approx([-0.8, -0.5, 0.3], abs=1e-5)
    with pytest.raises(MeasurementError, match="sample 3 .* within 1 us of the opening"):
        errors_of(table, quiet=["v(rst)"], rules=settling.ReferenceRules(guard=1e-6))


def test_check_groups_apply_the_rules_but_add_no_error(tmp_path):
    table = column_run(tmp_path / "run.dat")

    steady = Check("v(shs)", "v(shs_ref)", "v(hold_s_ref)")
    assert errors_of(table, checks=[steady]) == pytest.approx([-0.8, -0.5, 0.3], abs=1e-5)
    with pytest.raises(MeasurementError, match="check 1 .* moved"):
        errors_of(table, checks=[Check("v(shs)", "v(shs_ref)", "v(drifting_ref)")])


def tracking_run(path, reference_follows, ramp=0.0, measured=0.8):
    """Photodiode leaking 1 mV/us from the reference's closing, with a reference that follows it or ramps on its own.

    The reference follows at a gain of 0.8, plus a ramp of its own in V/s, and v(column) follows the photodiode
    at the measured gain.
    """
    table = column_run(path)
    time = table.time
    late = time > 6.5e-6
    photodiode = 1.3 - 1e3 * np.where(late, time - 6.5e-6, 0.0)
    reference = table.column("v(hold_s_ref)").copy()
    if reference_follows:
        reference[late] += 0.8 * (photodiode[late] - 1.3) + ramp * (time[late] - 6.5e-6)
        photodiode_column = photodiode
    else:
        reference[late] -= 0.8e3 * time[late]
        photodiode_column = np.full_like(time, 1.3)
    columns = {name: table.column(name) for name in table.names}
    columns["v(hold_s_ref)"] = reference
    columns["v(diode)"] = photodiode_column
    columns["v(column)"] = 0.4 + measured * photodiode_column
    return read_table(write_table(path, columns))


TRACKS = {"v(hold_s_ref)": "v(diode)"}

# the reset sample opening at 8 us to the signal sample opening at 13 us, over which the photodiode leaks 5 mV
GAINS = {"v(hold_s_ref)": Gain("v(column)", "v(diode)", "v(shr)", "v(shs)")}


def test_reference_that_follows_its_leaking_source_is_accepted(tmp_path):
    table = tracking_run(tmp_path / "run.dat", reference_follows=True)

    with pytest.raises(MeasurementError, match="sample 3 .* moved"):
        errors_of(table)
    errors = errors_of(table, inputs={"v(hold_s_ref)": "v(diode)"}, gains=GAINS)
    assert errors[:2] == pytest.approx([-0.8, -0.5], abs=1e-5)


def test_reference_ramping_against_a_still_source_is_refused(tmp_path):
    table = tracking_run(tmp_path / "run.dat", reference_follows=False)

    with pytest.raises(MeasurementError, match="sample 3 .* moved 3.98"):
        errors_of(table, inputs={"v(hold_s_ref)": "v(diode)"})


def test_reference_following_its_leaking_source_at_the_measured_gain_passes(tmp_path):
    table = tracking_run(tmp_path / "run.dat", reference_follows=True)

    # the reference is 0.8 x 6.6 mV below its start at the read, 13.1 us
    assert errors_of(table, inputs=TRACKS, gains=GAINS) == pytest.approx([-0.8, -0.5, 0.3 + 5.28], abs=1e-4)


def test_reference_ramping_on_its_own_as_well_is_refused(tmp_path):
    table = tracking_run(tmp_path / "run.dat", reference_follows=True, ramp=1e-3 / 1e-6)

    # a free slope of 1.8 would have taken the whole ramp out
    with pytest.raises(MeasurementError, match=r"sample 3 .* moved 4.98\d* mV apart from v\(diode\) at a gain of 0.8"):
        errors_of(table, inputs=TRACKS, gains=GAINS)


def test_gain_off_by_a_factor_of_2_or_in_sign_is_refused(tmp_path):
    half = tracking_run(tmp_path / "half.dat", reference_follows=True, measured=0.4)
    inverted = tracking_run(tmp_path / "inverted.dat", reference_follows=True, measured=-0.8)

    with pytest.raises(MeasurementError, match=r"sample 3 .* moved 1.99\d* mV .* at a gain of 0.4000 "):
        errors_of(half, inputs=TRACKS, gains=GAINS)
    with pytest.raises(MeasurementError, match=r"sample 3 .* moved 7.96\d* mV .* at a gain of -0.8000"):
        errors_of(inverted, inputs=TRACKS, gains=GAINS)


def test_missing_or_garbled_gain_is_refused(tmp_path):
    table = tracking_run(tmp_path / "run.dat", reference_follows=True)

    def gain_of(*stretch):
        return {"v(hold_s_ref)": Gain(*stretch)}

    # sample 1 passes, as its photodiode is still until the reference's second closing
    with pytest.raises(MeasurementError, match=r"sample 3 .* no gain is given for v\(hold_s_ref\)"):
        errors_of(table, inputs=TRACKS)
    with pytest.raises(MeasurementError, match=r"no column v\(nothing\)"):
        errors_of(table, inputs=TRACKS, gains=gain_of("v(nothing)", "v(diode)", "v(shr)", "v(shs)"))
    with pytest.raises(MeasurementError, match=r"v\(shr\) does not open after 13.000050 us"):
        errors_of(table, inputs=TRACKS, gains=gain_of("v(column)", "v(diode)", "v(shs)", "v(shr)"))
    with pytest.raises(MeasurementError, match=r"v\(hold_r_ref\) moved 0.0000 mV .* too little to measure a gain"):
        errors_of(table, inputs=TRACKS, gains=gain_of("v(column)", "v(hold_r_ref)", "v(shr)", "v(shs)"))


def test_only_openings_that_a_reference_follows_are_measured(tmp_path):
    table = column_run(tmp_path / "run.dat")
    columns = {name: table.column(name) for name in table.names}
    columns["v(shs_lines)"] = np.maximum(table.column("v(shs)"), clock(table.time, [(1e-6, 2e-6), (3e-6, 4e-6)]))
    table = read_table(write_table(tmp_path / "lines.dat", columns))

    samples = [SAMPLES[0], Sample("v(shs_lines)", "v(shs_ref)", "v(hold_s)", "v(hold_s_ref)")]
    assert settling_errors(table, VDD, samples) == pytest.approx([-0.8, -0.5, 0.3], abs=1e-5)


# command line

def command(path, *extra):
    arguments = [str(path), "--vdd", "1.8", "--name", "settle_error_mv"]
    for sample in SAMPLES:
        arguments += ["--sample", sample.dut_clock, sample.reference_clock, sample.dut_node, sample.reference_node]
    return arguments + list(extra)


def test_command_line_prints_the_figures(tmp_path, capsys):
    column_run(tmp_path / "run.dat")

    assert settling.main(command(tmp_path / "run.dat")) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "settle_error_mv", "settle_error_mv_sample1", "settle_error_mv_sample2", "settle_error_mv_sample3",
    ]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(0.8, abs=1e-4)


def test_command_line_failures_print_no_figure(tmp_path, capsys):
    column_run(tmp_path / "run.dat", drift=1e-3 / 1e-6)
    garbled = ROOT / "tests" / "cases" / "garbled.dat"

    assert settling.main(command(tmp_path / "run.dat")) == 1
    assert settling.main(command(tmp_path / "absent.dat")) == 1
    assert settling.main(command(garbled)) == 1
    assert settling.main(command(tmp_path / "run.dat", "--quiet", "v(missing)")) == 1
    assert settling.main(command(tmp_path / "run.dat", "--window", "nan")) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 5


def test_command_line_needs_a_gain_for_every_tracked_reference(tmp_path, capsys):
    tracking_run(tmp_path / "run.dat", reference_follows=True)
    tracks = ["--tracks", "v(hold_s_ref)", "v(diode)"]
    gain = ["--gain", "v(hold_s_ref)", "v(column)", "v(diode)", "v(shr)", "v(shs)"]

    assert settling.main(command(tmp_path / "run.dat", *tracks, *gain)) == 0
    assert float(capsys.readouterr().out.splitlines()[3].split(" = ")[1]) == pytest.approx(5.58, abs=1e-3)

    assert settling.main(command(tmp_path / "run.dat", *tracks)) == 2
    assert settling.main(command(tmp_path / "run.dat", *gain)) == 2
    assert settling.main(command(tmp_path / "run.dat", *tracks, *gain[:-1])) == 2
    assert settling.main(command(tmp_path / "run.dat", *tracks, *gain[:2], "v(nothing)", *gain[3:])) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "v(hold_s_ref) needs both --tracks and --gain" in captured.err
    assert len(captured.err.splitlines()) == 4


def test_module_exit_status(tmp_path):
    column_run(tmp_path / "run.dat")

    good = subprocess.run(
        [sys.executable, "-m", "zebcolumn.settling", *command(tmp_path / "run.dat")],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert good.returncode == 0 and "settle_error_mv_sample3 = " in good.stdout

    check = ["--check", "v(shs)", "v(nothing)", "v(hold_s_ref)"]
    missing = subprocess.run(
        [sys.executable, "-m", "zebcolumn.settling", *command(tmp_path / "run.dat", *check)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert missing.returncode != 0
    assert missing.stdout == ""
    assert "no column v(nothing)" in missing.stderr
