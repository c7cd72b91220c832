import argparse
import math
import re
import sys
from pathlib import Path

from zebcolumn.model import Model, header_temperature, read_blocks, read_line
from zebcolumn.waveform import MeasurementError

LEVELS = 256

# the specification's INL limit
INL_LIMIT_PCT = 0.5


def run_folder(runs, corner):
    return Path(runs) / corner / "spec" / "model" / corner


def bench_figures(log, bench, corner):
    """Figures that signoff sim printed for one bench, as {name: value}."""
    for line in log.splitlines():
        if line.startswith(f"{bench} {corner}: "):
            pairs = re.findall(r"([\w.]+)=([-+0-9.eE]+)", line)
            if pairs:
                return {name: float(value) for name, value in pairs}
    raise MeasurementError(f"no figures of {bench} at {corner} in the run log")


def corner_record(runs, corner):
    log_path = Path(runs) / f"{corner}.log"
    if not log_path.exists():
        raise MeasurementError(f"no run log {log_path}")
    log = log_path.read_text()
    folder = run_folder(runs, corner)
    model = Model(read_blocks(folder, header_temperature(folder)))
    timing, line = read_line(folder)
    swings, outputs, deviation = model.linearity(line["reset_diode"], timing, line["line_start_column"],
                                                 line["previous_signal_column"], line["previous_reset_column"],
                                                 count=LEVELS)
    worst = max(range(LEVELS), key=lambda index: abs(deviation[index]))
    budget = model.noise_budget(line["reset_diode"])
    noise = bench_figures(log, "noise", corner)
    if "read_noise_uv" not in noise:
        raise MeasurementError(f"noise at {corner} printed no read_noise_uv")
    return {
        "span_mv": 1e3 * (outputs[-1] - outputs[0]),
        "inl_pct": abs(deviation[worst]),
        "inl_swing_mv": 1e3 * swings[worst],
        "budget": budget,
        "noise_uv": noise["read_noise_uv"],
    }


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def write_record(records, failures, commit, corners):
    lines = [
        "Model records",
        "=============",
        "",
        "These records come from the column model, whose parameters are taken from block runs at each corner",
        "(the pixel, column load and test levels as schematics, the readout core extracted from its layout).",
        f"They were made by ``make model-records`` at commit {commit}, and this file is written by",
        "zebcolumn/records.py from those runs. Neither record is part of CI.",
        "",
        "Linearity",
        "---------",
        "",
        f"The double-sampled output is computed at {LEVELS} photodiode swings from 0 to 250 mV below the dark",
        "level of the corner's mid-scale line, with that line's timing. INL is the largest distance from the",
        f"line through the end points, as a share of the output span, against the specification's {INL_LIMIT_PCT} %.",
        "",
    ]
    rows = []
    for corner in corners:
        if corner in failures:
            rows.append([corner, "no record", "", "", failures[corner]])
            continue
        record = records[corner]
        status = "met" if record["inl_pct"] <= INL_LIMIT_PCT else "missed"
        rows.append([corner, f"{record['span_mv']:.2f}", f"{record['inl_pct']:.4f}",
                     f"{record['inl_swing_mv']:.1f}", status])
    lines += list_table("Model INL over 256 levels", ["Corner", "Span (mV)", "INL (%)", "At swing (mV)", "Status"],
                        rows)
    lines += [
        "",
        "Read-noise budget",
        "-----------------",
        "",
        "Each source is given as rms noise at the double-sampled output at mid-scale. A hold samples kT/C, the",
        "pixel follower and column load are band-limited by the column and hold capacitance, and each PMOS",
        "follower with its current source is band-limited by the next stage's sampling capacitor. Channel noise",
        "takes the long-channel factor of 2/3. The next stage's own kT/C is counted in the budget, since the",
        "noise bench reads at the next stage's capacitor and holds it too. The last row is the noise bench's",
        "estimate from .noise in the same run, for comparison.",
        "",
    ]
    sources = next((list(records[corner]["budget"]) for corner in corners if corner in records), [])
    rows = []
    for source in sources:
        rows.append([source] + [f"{1e6 * records[corner]['budget'][source]:.1f}" if corner in records else "no record"
                                for corner in corners])
    rows.append(["model total"] + [
        f"{1e6 * math.sqrt(sum(value ** 2 for value in records[corner]['budget'].values())):.1f}"
        if corner in records else "no record" for corner in corners])
    rows.append(["noise bench, .noise estimate"] + [
        f"{records[corner]['noise_uv']:.1f}" if corner in records else "no record" for corner in corners])
    lines += list_table("Read noise by source (uV rms)", ["Source"] + corners, rows)
    if failures:
        lines += ["", "Corners without a record:", ""]
        lines += [f"- {corner}: {reason}" for corner, reason in failures.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="model records over the signal range and the noise budget")
    parser.add_argument("--runs", required=True, help="folder of the make target's runs")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    records, failures = {}, {}
    for corner in args.corners:
        try:
            records[corner] = corner_record(args.runs, corner)
        except (MeasurementError, OSError) as error:
            failures[corner] = str(error)
    commit_path = Path(args.runs) / "commit"
    commit = commit_path.read_text().strip() if commit_path.exists() else "unknown"
    Path(args.output).write_text(write_record(records, failures, commit, args.corners))
    for corner, reason in failures.items():
        print(f"{corner}: {reason}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
