import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zebcolumn import inl
from zebcolumn.waveform import MeasurementError, read_table

BOLTZMANN = 1.380649e-23

# the specification's signal range and hold
SIGNAL_RANGE = 0.25
HOLD_TIME = 20e-6


# equations

def column_settling_error(step, window, capacitance, current, resistance):
    """Column error left after a step: slew at I/C down to the follower's linear range I*R, then e^(-t/RC)."""
    linear = current * resistance
    slewing = 0.0
    remaining = abs(step)
    if step < 0 and remaining > linear:
        slewing = capacitance * (remaining - linear) / current
        remaining = linear
        if slewing >= window:
            return abs(step) - window * current / capacitance
    return remaining * math.exp(-(window - slewing) / (resistance * capacitance))


def acquisition_error(step, window, resistance, capacitance):
    """Hold error left through the switch, e^(-Ts/(R_on C_H)) of the step."""
    return abs(step) * math.exp(-window / (resistance * capacitance))


def pedestal(charge, capacitance):
    return charge / capacitance


def droop(current, time, capacitance):
    return current * time / capacitance


def ktc_noise(temperature, capacitance):
    """rms noise sampled on a capacitance, temperature in degrees Celsius."""
    return math.sqrt(BOLTZMANN * (temperature + 273.15) / capacitance)


def sampled_follower_noise(temperature, capacitance, gm_follower, gm_source, gamma=2.0 / 3.0):
    """Thermal noise of a follower and its current source, band-limited by the follower into C and sampled.

    gamma is the long-channel value of the channel-noise factor.
    """
    return math.sqrt(gamma * BOLTZMANN * (temperature + 273.15) / capacitance * (1 + gm_source / gm_follower))


# block runs

class Curve:
    """Measured points of one quantity against a level, linear between them and refused outside."""

    def __init__(self, levels, values, name):
        order = np.argsort(levels)
        self.levels = np.asarray(levels, dtype=float)[order]
        self.values = np.asarray(values, dtype=float)[order]
        self.name = name
        if len(self.levels) < 1 or not np.isfinite(self.values).all():
            raise MeasurementError(f"{name}: no finite points")
        if len(np.unique(self.levels)) != len(self.levels):
            raise MeasurementError(f"{name}: a level appears twice")

    def __call__(self, level):
        if len(self.levels) == 1:
            return float(self.values[0])
        low, high = self.levels[0], self.levels[-1]
        if not low - 1e-9 <= level <= high + 1e-9:
            raise MeasurementError(f"{self.name} is needed at {level:.4f} V, outside its run ({low:.4f} to {high:.4f} V)")
        return float(np.interp(level, self.levels, self.values))

    def slope(self, level, span=0.01):
        low = max(level - span, self.levels[0])
        high = min(level + span, self.levels[-1])
        return (self(high) - self(low)) / (high - low)


def read_block_lines(path):
    """Lines 'name level value' of a block run, as {name: [(level, value), ...]}."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror or error}") from None
    results = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise MeasurementError(f"{path} line {number}: expected name, level and value")
        try:
            level, value = float(fields[1]), float(fields[2])
        except ValueError:
            raise MeasurementError(f"{path} line {number}: not a number") from None
        if not (math.isfinite(level) and math.isfinite(value)):
            raise MeasurementError(f"{path} line {number}: value not finite")
        results.setdefault(fields[0], []).append((level, value))
    if not results:
        raise MeasurementError(f"{path}: no block results")
    return results


def single(results, name, source):
    if name not in results:
        raise MeasurementError(f"{source}: no {name}")
    if len(results[name]) != 1:
        raise MeasurementError(f"{source}: {name} appears {len(results[name])} times")
    return results[name][0][1]


def curve(results, name, source, scale=1.0):
    if name not in results:
        raise MeasurementError(f"{source}: no {name}")
    levels, values = zip(*results[name])
    return Curve(levels, np.asarray(values) * scale, name)


@dataclass
class Hold:
    capacitance: Curve
    time_constant: Curve
    charge: Curve
    leakage: Curve

    def resistance(self, level):
        return self.time_constant(level) / self.capacitance(level)


@dataclass
class Blocks:
    temperature: float
    pixel: Curve
    pixel_resistance: Curve
    load_current: Curve
    load_transconductance: Curve
    column_capacitance: float
    holds: dict
    followers: dict
    follower_transconductance: dict
    source_transconductance: dict
    next_capacitance: Curve


def table_curve(table, name, values):
    return Curve(table.time, values, name)


def read_blocks(directory, temperature):
    """Every parameter of the model, from the block runs written in one run folder."""
    directory = Path(directory)

    column_source = directory / "column_blocks.txt"
    column = read_block_lines(column_source)
    transfer = read_table(directory / "pixel_transfer.dat", scale="v-sweep")
    push = read_table(directory / "pixel_push.dat", scale="v-sweep")
    load_step = read_table(directory / "pixel_load_step.dat", scale="v-sweep")
    for other in (push, load_step):
        if len(other.time) != len(transfer.time) or not np.allclose(other.time, transfer.time):
            raise MeasurementError(f"{other.source}: sweep differs from {transfer.source}")

    push_current = single(column, "push", column_source)
    reference_step = single(column, "load_reference_step", column_source)
    current = -transfer.column("i(vdrain)")
    stepped_current = -load_step.column("i(vdrain)")
    gate_step = load_step.column("mirror_gate") - transfer.column("mirror_gate")
    if reference_step <= 0 or np.any(gate_step <= 0):
        raise MeasurementError(f"{load_step.source}: the larger load reference did not raise the mirror gate")
    column_capacitance = -single(column, "charge_column", column_source) / single(column, "column_step", column_source)

    core_source = directory / "core_blocks.txt"
    core = read_block_lines(core_source)
    step = single(core, "column_step", core_source)
    leak_time = single(core, "leak_time", core_source)
    open_charge = curve(core, "charge_open", core_source)

    holds = {}
    for name in ("signal", "reset"):
        charge = curve(core, f"charge_{name}", core_source)
        capacitance = Curve(charge.levels, -(charge.values - open_charge.values) / step, f"hold capacitance, {name}")
        holds[name] = Hold(
            capacitance=capacitance,
            time_constant=curve(core, f"tau_{name}", core_source),
            charge=Curve(charge.levels, curve(core, f"pedestal_{name}", core_source).values * capacitance.values,
                         f"injected charge, {name}"),
            leakage=Curve(charge.levels, curve(core, f"drift_{name}", core_source).values * capacitance.values / leak_time,
                          f"hold leakage, {name}"),
        )

    next_capacitance = curve(core, "charge_next", core_source, scale=-1 / step)

    follower = read_table(directory / "follower_transfer.dat", scale="v-sweep")
    follower_push = read_table(directory / "follower_push.dat", scale="v-sweep")
    follower_bias = read_table(directory / "follower_bias_step.dat", scale="v-sweep")
    follower_push_current = single(core, "follower_push", core_source)
    bias_step = single(core, "follower_bias_step", core_source)
    followers, follower_gm, source_gm = {}, {}, {}
    supply = follower.column("i(vdd_transfer)")
    stepped_supply = follower_bias.column("i(vdd_transfer)")
    gate = follower_bias.column("v(ibias_transfer)") - follower.column("v(ibias_transfer)")
    for name, node in (("signal", "v(transfer_signal)"), ("reset", "v(transfer_reset)")):
        followers[name] = table_curve(follower, f"{name} follower", follower.column(node))
        rise = follower_push.column(node) - follower.column(node)
        follower_gm[name] = table_curve(follower, f"{name} follower transconductance", follower_push_current / rise)
        # the two followers share the supply change equally, the bias diode takes the reference step
        per_follower = (-(stepped_supply - supply) - bias_step) / 2
        source_gm[name] = table_curve(follower, f"{name} source transconductance", per_follower / -gate)

    return Blocks(
        temperature=temperature,
        pixel=table_curve(transfer, "pixel transfer", transfer.column("v(col)")),
        pixel_resistance=table_curve(transfer, "pixel output resistance",
                                     (push.column("v(col)") - transfer.column("v(col)")) / push_current),
        load_current=table_curve(transfer, "load current", current),
        load_transconductance=table_curve(transfer, "load transconductance", (stepped_current - current) / gate_step),
        column_capacitance=column_capacitance,
        holds=holds,
        followers=followers,
        follower_transconductance=follower_gm,
        source_transconductance=source_gm,
        next_capacitance=next_capacitance,
    )


# the column

@dataclass
class Timing:
    select: float
    signal_close: float
    signal_open: float
    reset_close: float
    reset_open: float
    read: float


class Model:
    def __init__(self, blocks):
        self.blocks = blocks

    def column_error(self, step, window, diode, hold):
        blocks = self.blocks
        capacitance = blocks.column_capacitance + blocks.holds[hold].capacitance(blocks.pixel(diode))
        return column_settling_error(step, window, capacitance, blocks.load_current(diode), blocks.pixel_resistance(diode))

    def sample(self, hold, diode, column_step, column_window, previous_hold, switch_window, hold_time):
        """Held level: the column's own level less what settling leaves, plus pedestal and droop."""
        part = self.blocks.holds[hold]
        target = self.blocks.pixel(diode)
        level = target - math.copysign(self.column_error(column_step, column_window, diode, hold), column_step)
        hold_step = level - previous_hold
        level -= math.copysign(acquisition_error(hold_step, switch_window, part.resistance(level),
                                                 part.capacitance(level)), hold_step)
        level += pedestal(part.charge(level), part.capacitance(level))
        level += droop(part.leakage(level), hold_time, part.capacitance(level))
        return level

    def double_sampled(self, signal_diode, reset_diode, timing, start_column, previous_signal, previous_reset):
        """Reset output less signal output of one line."""
        signal = self.sample("signal", signal_diode, self.blocks.pixel(signal_diode) - start_column,
                             timing.signal_open - timing.select, previous_signal,
                             timing.signal_open - timing.signal_close, timing.read - timing.signal_open)
        reset_column = self.blocks.pixel(reset_diode)
        share = self.blocks.holds["reset"].capacitance(reset_column)
        shared_step = (reset_column - previous_reset) * share / (share + self.blocks.column_capacitance)
        reset = self.sample("reset", reset_diode, shared_step, timing.reset_open - timing.reset_close, previous_reset,
                            timing.reset_open - timing.reset_close, timing.read - timing.reset_open)
        return self.blocks.followers["reset"](reset) - self.blocks.followers["signal"](signal)

    def figures(self, dark_diode, timing):
        """The model's own figures at one corner, around a dark level."""
        blocks = self.blocks
        bright_diode = dark_diode - SIGNAL_RANGE
        middle_diode = dark_diode - SIGNAL_RANGE / 2
        dark, bright, middle = blocks.pixel(dark_diode), blocks.pixel(bright_diode), blocks.pixel(middle_diode)

        window = timing.signal_open - timing.select
        switch_window = timing.signal_open - timing.signal_close
        column_error = self.column_error(bright - dark, window, bright_diode, "signal")
        hold = blocks.holds["signal"]
        switch_error = acquisition_error(bright - dark, switch_window, hold.resistance(bright), hold.capacitance(bright))

        follower_gain = {name: blocks.followers[name].slope(middle) for name in ("signal", "reset")}
        noise = {name: ktc_noise(blocks.temperature, blocks.holds[name].capacitance(middle)) * follower_gain[name]
                 for name in ("signal", "reset")}
        return {
            "acquisition_error_mv": 1e3 * (column_error + switch_error),
            "column_slew_v_per_us": 1e-6 * blocks.load_current(bright_diode) / (blocks.column_capacitance + hold.capacitance(bright)),
            "pedestal_signal_mv": 1e3 * pedestal(hold.charge(middle), hold.capacitance(middle)),
            "pedestal_reset_mv": 1e3 * pedestal(blocks.holds["reset"].charge(dark), blocks.holds["reset"].capacitance(dark)),
            "droop_mv": 1e3 * max(abs(droop(blocks.holds[name].leakage(level), HOLD_TIME, blocks.holds[name].capacitance(level)))
                                  for name in ("signal", "reset") for level in (dark, bright)),
            "ktc_uv": 1e6 * math.hypot(noise["signal"], noise["reset"]),
            "pixel_gain": blocks.pixel.slope(middle_diode),
            "follower_gain": follower_gain["signal"],
            "gain": blocks.pixel.slope(middle_diode) * follower_gain["signal"],
        }

    def linearity(self, dark_diode, timing, start_column, previous_signal, previous_reset, count=256):
        """Double-sampled output over the signal range, and its largest distance from the end-point line in %."""
        swings = np.linspace(0, SIGNAL_RANGE, count)
        outputs = np.array([self.double_sampled(dark_diode - swing, dark_diode, timing, start_column, previous_signal,
                                                previous_reset) for swing in swings])
        result = inl.linearity(swings, outputs, SIGNAL_RANGE)
        return swings, outputs, 100 * np.array(result.deviations_mv) / result.output_span_mv

    def noise_budget(self, dark_diode):
        """rms noise of each source at the double-sampled output, V, at mid-scale."""
        blocks = self.blocks
        diode = dark_diode - SIGNAL_RANGE / 2
        column = blocks.pixel(diode)
        temperature = blocks.temperature
        budget = {}
        for name in ("signal", "reset"):
            hold = blocks.holds[name].capacitance(column)
            gain = blocks.followers[name].slope(column)
            budget[f"{name} hold kT/C"] = ktc_noise(temperature, hold) * gain
            budget[f"pixel follower and column load, {name} sample"] = gain * sampled_follower_noise(
                temperature, blocks.column_capacitance + hold, 1 / blocks.pixel_resistance(diode),
                blocks.load_transconductance(diode))
            budget[f"{name} follower and its source, next-stage sample"] = sampled_follower_noise(
                temperature, blocks.next_capacitance(column), blocks.follower_transconductance[name](column),
                blocks.source_transconductance[name](column))
            # the noise bench reads at the next stage's capacitor, so its own kT/C is counted as there
            budget[f"{name} next-stage kT/C"] = ktc_noise(temperature, blocks.next_capacitance(column))
        return budget

    def parameters(self, level):
        blocks = self.blocks
        hold = blocks.holds["signal"]
        return {
            "hold_capacitance_pf": 1e12 * hold.capacitance(level),
            "switch_resistance_kohm": 1e-3 * hold.resistance(level),
            "injected_charge_fc": 1e15 * hold.charge(level),
            "hold_leakage_pa": 1e12 * hold.leakage(level),
            "column_capacitance_pf": 1e12 * blocks.column_capacitance,
        }


def header_temperature(directory):
    """Temperature of a run, from the .temp line of the header that signoff wrote into its folder."""
    path = Path(directory) / "header.spice"
    try:
        header = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror or error}") from None
    match = re.search(r"^\.temp\s+(\S+)", header, re.M)
    if not match:
        raise MeasurementError(f"{path}: no .temp line")
    return float(match.group(1))


def read_line(directory):
    source = Path(directory) / "midscale_line.txt"
    line = read_block_lines(source)
    timing = Timing(*(single(line, name, source) for name in
                      ("sel_rise", "signal_close", "signal_open", "reset_close", "reset_open", "read_time")))
    values = {name: single(line, name, source) for name in (
        "previous_signal_column", "previous_reset_column", "line_start_column", "signal_diode", "reset_diode",
        "output_difference")}
    return timing, values


def main(argv=None):
    parser = argparse.ArgumentParser(description="column model against the transistors' mid-scale line")
    parser.add_argument("directory", help="run folder holding the block runs and the line")
    parser.add_argument("--temperature", type=float, required=True, help="degrees Celsius")
    args = parser.parse_args(argv)
    try:
        model = Model(read_blocks(args.directory, args.temperature))
        timing, line = read_line(args.directory)
        modelled = model.double_sampled(line["signal_diode"], line["reset_diode"], timing, line["line_start_column"],
                                        line["previous_signal_column"], line["previous_reset_column"])
        figures = model.figures(line["reset_diode"], timing)
        parameters = model.parameters(model.blocks.pixel(line["reset_diode"] - SIGNAL_RANGE / 2))
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"photodiode_swing_mv = {1e3 * (line['reset_diode'] - line['signal_diode']):.3f}")
    print(f"transistor_output_mv = {1e3 * line['output_difference']:.4f}")
    print(f"model_output_mv = {1e3 * modelled:.4f}")
    print(f"midscale_error_mv = {1e3 * abs(modelled - line['output_difference']):.4f}")
    print("block parameters at mid-scale, from the transistor block runs:")
    for name, value in parameters.items():
        print(f"{name} = {value:.5g}")
    print("figures of the model at this corner:")
    for name, value in figures.items():
        print(f"model_{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
