import sys
from dataclasses import dataclass

import numpy as np

from zebcolumn import cli
from zebcolumn.waveform import MeasurementError, falls, read_clock, read_table


@dataclass(frozen=True)
class Sample:
    dut_clock: str
    reference_clock: str
    dut_node: str
    reference_node: str


@dataclass(frozen=True)
class Check:
    dut_clock: str
    reference_clock: str
    reference_node: str


@dataclass(frozen=True)
class Gain:
    node: str
    source: str
    first_clock: str
    second_clock: str


@dataclass(frozen=True)
class ReferenceRules:
    window: float = 5e-6
    moved: float = 0.05e-3
    match: float = 2e-9
    guard: float = 0.5e-6
    # the stability window stops short of the opening edge, which already injects charge
    margin: float = 20e-9


def settled_reference(
    table, vdd, reference_clock, reference_node, dut_opening, quiet_falls, rules, label, inputs={}, gains={}
):
    """Reference opening matched to a DUT opening, refusing a reference that had not settled."""
    opening = reference_clock.nearest_opening(dut_opening)
    if opening is None or abs(opening - dut_opening) > rules.match:
        raise MeasurementError(f"{label}: {reference_clock.name} does not open within {rules.match * 1e9:g} ns")

    closed = opening - reference_clock.closed_since(opening)
    if closed < rules.window:
        raise MeasurementError(
            f"{label}: {reference_clock.name} was closed for {closed * 1e6:.3f} us, "
            f"less than the {rules.window * 1e6:g} us window"
        )

    # the pixel reset falls inside the reset sample window, so the reference is only held still after it
    start = opening - rules.window
    earlier = quiet_falls[quiet_falls < opening]
    if earlier.size:
        start = max(start, float(earlier.max()) + rules.guard)
    if start >= opening - rules.margin:
        raise MeasurementError(f"{label}: a quiet column falls within {rules.guard * 1e6:g} us of the opening")

    stop = opening - rules.margin
    moved = table.excursion(reference_node, start, stop)
    apart = ""
    source = inputs.get(reference_node)
    if source is not None and table.excursion(source, start, stop) > rules.moved:
        if reference_node not in gains:
            raise MeasurementError(f"{label}: no gain is given for {reference_node}, which follows {source}")
        gain = measured_gain(table, vdd, gains[reference_node], opening, rules, label)
        moved = untracked_excursion(table, reference_node, source, gain, start, stop)
        apart = f" apart from {source} at a gain of {gain:.4f}"
    if moved > rules.moved:
        raise MeasurementError(
            f"{label}: {reference_node} moved {moved * 1e3:.4f} mV{apart} in the {(stop - start) * 1e6:.3f} us "
            f"before its opening, more than {rules.moved * 1e3:g} mV"
        )
    return opening


def untracked_excursion(table, node, source, gain, start, stop):
    """Excursion of a node less the part that follows its source at the given gain.

    A pixel's photodiode leaks about 1 mV/us at 85 C, so a settled reference still moves with it. The leak is
    linear in time, so a slope fitted over the window would also take out any drift of the node's own, and the
    gain is measured away from the window instead.
    """
    inside = (table.time > start) & (table.time < stop)
    times = np.concatenate([[start], table.time[inside], [stop]])
    untracked = np.interp(times, table.time, table.signal(node) - gain * table.signal(source))
    return float(np.ptp(untracked))


def measured_gain(table, vdd, gain, opening, rules, label):
    """Change of a node over the change of its photodiode between two sample openings.

    The stretch runs from the last opening of the first clock up to the reference opening to the next opening of
    the second clock. Across the row reset of a double sample the photodiode moves by a whole signal.
    """
    first = read_clock(table, gain.first_clock, vdd).openings
    first = first[first <= opening + rules.match]
    if not first.size:
        raise MeasurementError(f"{label}: {gain.first_clock} does not open before the reference to start its gain")
    start = float(first[-1])

    second = read_clock(table, gain.second_clock, vdd).openings
    second = second[second > start]
    if not second.size:
        raise MeasurementError(
            f"{label}: {gain.second_clock} does not open after {start * 1e6:.6f} us to end its gain"
        )
    stop = float(second[0])

    swing = table.value_at(gain.source, stop) - table.value_at(gain.source, start)
    if abs(swing) <= rules.moved:
        raise MeasurementError(
            f"{label}: {gain.source} moved {abs(swing) * 1e3:.4f} mV from {start * 1e6:.6f} to {stop * 1e6:.6f} us, "
            f"too little to measure a gain"
        )
    return (table.value_at(gain.node, stop) - table.value_at(gain.node, start)) / swing


def openings_in_time_order(table, vdd, groups, kind, match):
    """DUT openings that a reference opening marks for measurement, in time order.

    Only the lines that a reference follows are measured, and every reference opening must meet a DUT opening.
    """
    events = []
    for group in groups:
        clock = read_clock(table, group.dut_clock, vdd)
        reference = read_clock(table, group.reference_clock, vdd)
        if not reference.openings.size:
            raise MeasurementError(f"{kind} reference clock {group.reference_clock} never opens")
        for reference_opening in reference.openings:
            opening = clock.nearest_opening(reference_opening)
            if opening is None or abs(opening - reference_opening) > match:
                raise MeasurementError(
                    f"{kind} reference {group.reference_clock} opens at {reference_opening * 1e6:.6f} us, "
                    f"where {group.dut_clock} does not open within {match * 1e9:g} ns"
                )
            events.append((opening, group, clock))
    events.sort(key=lambda event: event[0])
    return events


def settling_errors(
    table, vdd, samples, checks=(), quiet=(), delay=100e-9, rules=ReferenceRules(), inputs={}, gains={}
):
    """Signed errors in mV of every sample, in time order, after every reference has passed its rules."""
    if not samples:
        raise MeasurementError("no sample group given")
    quiet_falls = np.concatenate([np.empty(0)] + [falls(table, column, vdd) for column in quiet])

    # reference rules for checks
    for index, (opening, check, _) in enumerate(openings_in_time_order(table, vdd, checks, "check", rules.match), start=1):
        label = f"check {index} ({check.dut_clock} opening at {opening * 1e6:.6f} us)"
        reference_clock = read_clock(table, check.reference_clock, vdd)
        settled_reference(
            table, vdd, reference_clock, check.reference_node, opening, quiet_falls, rules, label, inputs, gains
        )

    # samples against their references
    errors = []
    sample_openings = openings_in_time_order(table, vdd, samples, "sample", rules.match)
    for index, (opening, sample, dut_clock) in enumerate(sample_openings, start=1):
        label = f"sample {index} ({sample.dut_clock} opening at {opening * 1e6:.6f} us)"
        reference_clock = read_clock(table, sample.reference_clock, vdd)
        reference_opening = settled_reference(
            table, vdd, reference_clock, sample.reference_node, opening, quiet_falls, rules, label, inputs, gains
        )

        read = opening + delay
        dut_clock.require_held(opening, read)
        reference_clock.require_held(reference_opening, read)
        errors.append((table.value_at(sample.dut_node, read) - table.value_at(sample.reference_node, read)) * 1e3)
    return errors


def settling_figures(name, errors):
    figures = {name: max(abs(error) for error in errors)}
    for index, error in enumerate(errors, start=1):
        figures[f"{name}_sample{index}"] = error
    return figures


def argument_parser():
    parser = cli.Parser("zebcolumn.settling", "Acquisition and settling of samples against settled references.")
    parser.add_argument("--name", type=cli.figure_name, required=True, metavar="FIGURE", help="figure name")
    parser.add_argument(
        "--sample", nargs=4, action="append", default=[], required=True,
        metavar=("DUT_CLK", "REF_CLK", "DUT_NODE", "REF_NODE"), help="sample group, repeatable",
    )
    parser.add_argument(
        "--check", nargs=3, action="append", default=[],
        metavar=("DUT_CLK", "REF_CLK", "REF_NODE"), help="reference rules only, repeatable",
    )
    parser.add_argument(
        "--quiet", action="append", default=[], metavar="COLUMN", help="pulse that disturbs the reference, repeatable"
    )
    parser.add_argument(
        "--tracks", nargs=2, action="append", default=[], metavar=("REF_NODE", "SOURCE"),
        help="reference that follows a slowly moving source, repeatable",
    )
    parser.add_argument(
        "--gain", nargs=5, action="append", default=[],
        metavar=("REF_NODE", "NODE", "SOURCE", "FIRST_CLK", "SECOND_CLK"),
        help="gain at which a tracked reference follows its source, NODE over SOURCE between two openings, repeatable",
    )
    parser.add_argument("--delay", type=cli.non_negative, default=100e-9, metavar="S", help="read after opening")
    parser.add_argument("--window", type=cli.positive, default=5e-6, metavar="S", help="reference stability window")
    parser.add_argument("--moved", type=cli.non_negative, default=0.05e-3, metavar="V", help="largest reference motion")
    parser.add_argument("--match", type=cli.non_negative, default=2e-9, metavar="S", help="largest opening mismatch")
    parser.add_argument("--guard", type=cli.non_negative, default=0.5e-6, metavar="S", help="wait after a quiet fall")
    return parser


def measure(arguments):
    inputs = dict(arguments.tracks)
    gains = {node: Gain(*stretch) for node, *stretch in arguments.gain}
    unpaired = sorted(set(inputs) ^ set(gains))
    if unpaired:
        raise cli.UsageError(f"{unpaired[0]} needs both --tracks and --gain")

    table = read_table(arguments.file)
    rules = ReferenceRules(arguments.window, arguments.moved, arguments.match, arguments.guard)
    errors = settling_errors(
        table, arguments.vdd,
        samples=[Sample(*group) for group in arguments.sample],
        checks=[Check(*group) for group in arguments.check],
        quiet=arguments.quiet, delay=arguments.delay, rules=rules, inputs=inputs, gains=gains,
    )
    return settling_figures(arguments.name, errors)


def main(argv=None):
    return cli.run(argument_parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
