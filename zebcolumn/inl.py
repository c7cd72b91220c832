import sys
from dataclasses import dataclass

import numpy as np

from zebcolumn import cli
from zebcolumn.waveform import DoubleSampling, MeasurementError, read_clock, read_table, select_lines

# inputs closer than this share of the range count as the same point
DISTINCT = 1e-3


@dataclass(frozen=True)
class Linearity:
    inl_pct: float
    gain: float
    deviations_mv: list
    output_span_mv: float


def line_points(
    table, vdd, signal_clock, reset_clock, signal_output, reset_output, photodiodes, line_numbers, delay=100e-9
):
    """Photodiode swing and double-sampled output of each measured line, in volts."""
    if len(photodiodes) != len(line_numbers):
        raise MeasurementError(f"{len(photodiodes)} photodiode nodes for {len(line_numbers)} lines")
    sampling = DoubleSampling(
        read_clock(table, signal_clock, vdd), read_clock(table, reset_clock, vdd), signal_output, reset_output
    )

    inputs, outputs = [], []
    for line, photodiode in zip(select_lines(sampling.lines(), line_numbers), photodiodes):
        # the photodiode is probed because a soft reset makes its reset level depend on the previous frame
        swing = table.value_at(photodiode, line.reset_opening) - table.value_at(photodiode, line.signal_opening)
        inputs.append(swing)
        outputs.append(sampling.output(table, line, delay))
    return np.array(inputs), np.array(outputs)


def linearity(inputs, outputs, signal_range=0.25):
    """INL against the line through the end points of the input span."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if len(inputs) < 3:
        raise MeasurementError(f"{len(inputs)} points, at least 3 needed")

    spacing = np.diff(np.sort(inputs))
    if spacing.min() <= DISTINCT * signal_range:
        raise MeasurementError(f"two inputs lie within {spacing.min() * 1e3:.4f} mV of each other")

    lowest, highest = int(np.argmin(inputs)), int(np.argmax(inputs))
    input_span = inputs[highest] - inputs[lowest]
    if not 0.9 * signal_range <= input_span <= 1.1 * signal_range:
        raise MeasurementError(
            f"input span {input_span * 1e3:.3f} mV is outside 0.9 to 1.1 times the {signal_range * 1e3:g} mV range"
        )
    output_span = outputs[highest] - outputs[lowest]
    if output_span <= 0:
        raise MeasurementError(f"output span {output_span * 1e3:.3f} mV does not follow the input")

    gain = output_span / input_span
    straight = outputs[lowest] + gain * (inputs - inputs[lowest])
    deviations = outputs - straight
    return Linearity(
        inl_pct=float(np.abs(deviations).max() / output_span * 100),
        gain=float(gain),
        deviations_mv=[float(deviation * 1e3) for deviation in deviations],
        output_span_mv=float(output_span * 1e3),
    )


def linearity_figures(result):
    figures = {"inl_pct": result.inl_pct, "gain": result.gain}
    for index, deviation in enumerate(result.deviations_mv, start=1):
        figures[f"inl_point{index}_mv"] = deviation
    return figures


def argument_parser():
    parser = cli.Parser("zebcolumn.inl", "Integral non-linearity of the double-sampled output.")
    parser.add_argument("--shs", required=True, metavar="CLK", help="signal sample clock")
    parser.add_argument("--shr", required=True, metavar="CLK", help="reset sample clock")
    parser.add_argument("--out-sig", required=True, metavar="NODE", help="signal output")
    parser.add_argument("--out-rst", required=True, metavar="NODE", help="reset output")
    parser.add_argument("--diode", nargs="+", required=True, metavar="NODE", help="photodiode of each measured line")
    parser.add_argument("--lines", nargs="+", type=cli.line_number, required=True, metavar="L", help="measured lines")
    parser.add_argument("--range", type=cli.positive, default=0.25, metavar="V", help="signal range")
    parser.add_argument("--delay", type=cli.non_negative, default=100e-9, metavar="S", help="read after shr opens")
    return parser


def measure(arguments):
    table = read_table(arguments.file)
    inputs, outputs = line_points(
        table, arguments.vdd, arguments.shs, arguments.shr, arguments.out_sig, arguments.out_rst,
        arguments.diode, arguments.lines, arguments.delay,
    )
    return linearity_figures(linearity(inputs, outputs, arguments.range))


def main(argv=None):
    return cli.run(argument_parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
