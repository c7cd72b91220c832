import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot as plt  # noqa: E402

from zebcolumn import model
from zebcolumn import inl
from zebcolumn.inl import line_points
from zebcolumn.testlevels import measure_levels
from zebcolumn.waveform import DoubleSampling, falls, read_clock, read_table

INL_LINES = list(range(12, 21))
READOUT_BRIGHT_LINE = 4
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
MARKERS = {"tt": "o", "ss_cold": "s", "ff_hot": "^"}

# the settled value is read just before the opening edge, which already injects charge
BEFORE_OPENING = 20e-9


def folder(runs, corner, bench):
    return Path(runs) / corner / "spec" / bench / corner


def supply(runs, corner, bench):
    header = (folder(runs, corner, bench) / "run.sp").read_text()
    return float(re.search(r"^\.param vdd=(\S+)", header, re.M).group(1))


def settling(runs, commit, output):
    vdd = supply(runs, "tt", "readout")
    table = read_table(folder(runs, "tt", "readout") / "readout_points.dat")
    sampling = DoubleSampling(read_clock(table, "v(shs)", vdd), read_clock(table, "v(shr)", vdd), "v(out_sig)",
                              "v(out_rst)")
    line = sampling.lines()[READOUT_BRIGHT_LINE]
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for clock, node, opening, label in ((sampling.signal_clock, "v(out_sig)", line.signal_opening, "signal sample"),
                                        (sampling.reset_clock, "v(out_rst)", line.reset_opening, "reset sample")):
        closing = clock.closed_since(opening)
        inside = (table.time >= closing) & (table.time <= opening - BEFORE_OPENING)
        error = np.abs(table.signal(node)[inside] - table.value_at(node, opening - BEFORE_OPENING)) * 1e3
        axis.semilogy((table.time[inside] - closing) * 1e6, np.maximum(error, 1e-4), label=label)
    axis.axhline(1.0, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("time from switch closing (us)")
    axis.set_ylabel("distance from settled output (mV)")
    axis.set_title(f"Follower outputs in their 1 us windows, bright line, tt ({commit})", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    save(figure, output / "datasheet_settling.png")


def linearity(runs, corners, commit, output):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in corners:
        vdd = supply(runs, corner, "inl")
        table = read_table(folder(runs, corner, "inl") / "inl_points.dat")
        diodes = [f"v(diode{index})" for index in range(len(INL_LINES))]
        inputs, outputs = line_points(table, vdd, "v(shs)", "v(shr)", "v(out_sig)", "v(out_rst)", diodes, INL_LINES)
        result = inl.linearity(inputs, outputs)
        deviation = 100 * np.array(result.deviations_mv) / result.output_span_mv
        axis.plot(inputs * 1e3, deviation, MARKERS[corner], color=COLOURS[corner], label=f"{corner}, transistors")

        run = folder(runs, corner, "model")
        blocks = model.read_blocks(run, model.header_temperature(run))
        timing, line = model.read_line(run)
        swings, _, curve = model.Model(blocks).linearity(
            line["reset_diode"], timing, line["line_start_column"], line["previous_signal_column"],
            line["previous_reset_column"])
        axis.plot(swings * 1e3, curve, "-", color=COLOURS[corner], linewidth=0.8, label=f"{corner}, model")
    axis.set_xlabel("photodiode swing (mV)")
    axis.set_ylabel("INL (% of span)")
    axis.set_title(f"INL against photodiode swing ({commit})", fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True, alpha=0.3)
    save(figure, output / "datasheet_inl.png")


def wake(runs, corners, commit, output):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    for corner in corners:
        vdd = supply(runs, corner, "wake")
        table = read_table(folder(runs, corner, "wake") / "wake_points.dat")
        release = falls(table, "v(pd_2us)", vdd)[-1]
        after = (table.time >= release - 0.2e-6) & (table.time <= release + 3e-6)
        time = (table.time[after] - release) * 1e6
        upper.plot(time, table.signal("v(ibias_n_2us)")[after], color=COLOURS[corner], label=corner)
        lower.plot(time, table.signal("v(ibias_p_2us)")[after], color=COLOURS[corner], label=corner)
    upper.set_ylabel("ibias_n (V)")
    lower.set_ylabel("ibias_p (V)")
    lower.set_xlabel("time from power-down release (us)")
    upper.set_title(f"Bias nodes after power-down ({commit})", fontsize=9)
    for axis in (upper, lower):
        axis.axvline(2.0, color="grey", linestyle="--", linewidth=0.8)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    save(figure, output / "datasheet_wake.png")


def test_levels(runs, corners, commit, output):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in corners:
        vdd = supply(runs, corner, "testmode")
        table = read_table(folder(runs, corner, "testmode") / "testmode_points.dat")
        levels = np.array(measure_levels(table, vdd, "v(shs)", "v(shr)", "v(out_sig)", "v(out_rst)", range(8)))
        axis.plot(range(8), levels, marker=MARKERS[corner], color=COLOURS[corner], label=corner)
    axis.set_xlabel("tap")
    axis.set_ylabel("double-sampled output (mV)")
    axis.set_title(f"Test levels ({commit})", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    save(figure, output / "datasheet_test_levels.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves from the runs of make datasheet-plots")
    parser.add_argument("--runs", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args(argv)
    commit = (Path(args.runs) / "commit").read_text().strip()
    output = Path(args.output)
    settling(args.runs, commit, output)
    linearity(args.runs, args.corners, commit, output)
    wake(args.runs, args.corners, commit, output)
    test_levels(args.runs, args.corners, commit, output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
