from dataclasses import dataclass
from pathlib import Path

import numpy as np

MINIMUM_POINTS = 3

# a clock must reach both rails within this share of vdd
RAIL_MARGIN = 0.1


class MeasurementError(Exception):
    pass


class Table:
    def __init__(self, names, data, source="table"):
        self.names = list(names)
        self.data = np.asarray(data, dtype=float)
        self.source = str(source)

        if self.data.ndim != 2 or self.data.shape[1] != len(self.names):
            raise MeasurementError(f"{self.source}: {len(self.names)} names for data of shape {self.data.shape}")
        duplicated = sorted({name for name in self.names if self.names.count(name) > 1})
        if duplicated:
            raise MeasurementError(f"{self.source}: column {duplicated[0]} appears twice")
        if len(self.data) < MINIMUM_POINTS:
            raise MeasurementError(f"{self.source}: {len(self.data)} points, at least {MINIMUM_POINTS} needed")
        if not np.isfinite(self.data).all():
            point = int(np.flatnonzero(~np.isfinite(self.data).all(axis=1))[0])
            raise MeasurementError(f"{self.source}: value not finite at point {point + 1}")

        self.time = self.data[:, 0]
        stalled = np.flatnonzero(np.diff(self.time) <= 0)
        if stalled.size:
            point = int(stalled[0]) + 1
            raise MeasurementError(
                f"{self.source}: time does not increase after {self.time[point - 1]:.9e} s (point {point})"
            )
        self.start = float(self.time[0])
        self.stop = float(self.time[-1])
        self.columns = {name: index for index, name in enumerate(self.names)}

    def column(self, name):
        if name not in self.columns:
            raise MeasurementError(f"{self.source}: no column {name}")
        return self.data[:, self.columns[name]]

    def signal(self, node):
        """A column, or the difference A minus B for a node written A:B."""
        if node in self.columns:
            return self.column(node)
        if ":" in node:
            plus, minus = node.split(":", 1)
            return self.column(plus) - self.column(minus)
        return self.column(node)

    def value_at(self, node, time):
        if not self.start <= time <= self.stop:
            raise MeasurementError(
                f"{node} is needed at {time * 1e6:.6f} us, outside the table "
                f"({self.start * 1e6:.6f} to {self.stop * 1e6:.6f} us)"
            )
        return float(np.interp(time, self.time, self.signal(node)))

    def excursion(self, node, start, stop):
        """Largest minus smallest value of a node from start to stop, interpolated ends included."""
        values = self.signal(node)
        inside = values[(self.time > start) & (self.time < stop)]
        ends = [self.value_at(node, start), self.value_at(node, stop)]
        span = np.concatenate([inside, ends])
        return float(span.max() - span.min())

    def average(self, node):
        """Time-weighted mean of a node over the whole table."""
        values = self.signal(node)
        area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(self.time))
        return float(area / (self.stop - self.start))


def read_table(path, scale="time"):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"cannot read {path}: not a text file") from None

    lines = text.splitlines()
    header = next((number for number, line in enumerate(lines) if line.strip()), None)
    if header is None:
        raise MeasurementError(f"{path}: empty file")
    names = lines[header].split()
    if names[0].lower() != scale:
        raise MeasurementError(
            f"{path}: first column is {names[0]}, not {scale} (write with wr_vecnames and wr_singlescale)"
        )

    rows, numbers = [], []
    for number, line in enumerate(lines[header + 1 :], start=header + 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasurementError(f"{path} line {number}: {len(fields)} fields under a header of {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path} line {number}: not a number") from None
        numbers.append(number)

    if not rows:
        raise MeasurementError(f"{path}: no data under the header")
    data = np.array(rows)
    broken = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if broken.size:
        raise MeasurementError(f"{path} line {numbers[broken[0]]}: value not finite")
    return Table(names, data, source=path)


# edges

def crossings(time, values, level, rising):
    """Interpolated times at which values cross level upward (rising) or downward."""
    side = np.sign(values - level)

    # a sample lying exactly on the level belongs to neither side
    placed = np.flatnonzero(side)
    if placed.size < 2:
        return np.empty(0)
    before, after = placed[:-1], placed[1:]
    wanted = 1 if rising else -1
    turns = (side[before] != side[after]) & (side[after] == wanted)
    before, after = before[turns], after[turns]

    adjacent = after == before + 1
    slope_time = (time[after] - time[before]) / (values[after] - values[before])
    interpolated = time[before] + (level - values[before]) * slope_time
    touched = time[before + 1]
    return np.where(adjacent, interpolated, touched)


def falls(table, node, vdd):
    return crossings(table.time, table.signal(node), vdd / 2, rising=False)


def rises(table, node, vdd):
    return crossings(table.time, table.signal(node), vdd / 2, rising=True)


@dataclass(frozen=True)
class Clock:
    """A sample-switch control: the switch opens on the fall and closes on the rise."""

    name: str
    openings: np.ndarray
    closings: np.ndarray
    start: float

    def closed_since(self, opening):
        earlier = self.closings[self.closings < opening]
        if earlier.size:
            return float(earlier[-1])
        return self.start

    def next_closing(self, time):
        later = self.closings[self.closings > time]
        return float(later[0]) if later.size else None

    def require_held(self, opening, time):
        """Refuses a read at time that the switch, open since opening, no longer holds."""
        closing = self.next_closing(opening)
        if closing is not None and closing <= time:
            raise MeasurementError(
                f"{self.name} opens at {opening * 1e6:.6f} us and closes again at {closing * 1e6:.6f} us, "
                f"before the read at {time * 1e6:.6f} us"
            )

    def nearest_opening(self, time):
        if not self.openings.size:
            return None
        return float(self.openings[np.argmin(np.abs(self.openings - time))])


def read_clock(table, name, vdd):
    values = table.signal(name)
    low, high = values.min(), values.max()
    if low > RAIL_MARGIN * vdd or high < (1 - RAIL_MARGIN) * vdd:
        raise MeasurementError(
            f"clock {name} spans {low:.3f} to {high:.3f} V and does not swing between 0 and vdd = {vdd:g} V"
        )
    return Clock(name, falls(table, name, vdd), rises(table, name, vdd), table.start)


def released_since(table, power_down, vdd, time):
    """Time at which an active-high power-down last fell before time, or the table start if it was never high."""
    if table.value_at(power_down, time) >= vdd / 2:
        raise MeasurementError(f"{power_down} is still in power-down at {time * 1e6:.6f} us")
    earlier = falls(table, power_down, vdd)
    earlier = earlier[earlier < time]
    if earlier.size:
        return float(earlier[-1])
    return table.start


# double-sampled lines

@dataclass(frozen=True)
class Line:
    number: int
    signal_opening: float
    reset_opening: float


@dataclass(frozen=True)
class DoubleSampling:
    signal_clock: Clock
    reset_clock: Clock
    signal_output: str
    reset_output: str

    def lines(self):
        """Pairs every shs opening with the next shr opening, numbering lines from 0 in time order."""
        signal_openings = self.signal_clock.openings
        reset_openings = self.reset_clock.openings
        lines = []
        for number, signal_opening in enumerate(signal_openings):
            following = reset_openings[reset_openings > signal_opening]
            if not following.size:
                break
            reset_opening = float(following[0])
            if number + 1 < len(signal_openings) and signal_openings[number + 1] < reset_opening:
                raise MeasurementError(
                    f"line {number}: {self.signal_clock.name} opens again at "
                    f"{signal_openings[number + 1] * 1e6:.6f} us before {self.reset_clock.name} opens"
                )
            lines.append(Line(number, float(signal_opening), reset_opening))
        return lines

    def output(self, table, line, delay):
        """Reset output minus signal output, read delay after shr opens while both holds still hold."""
        read = line.reset_opening + delay
        self.signal_clock.require_held(line.signal_opening, read)
        self.reset_clock.require_held(line.reset_opening, read)
        return table.value_at(self.reset_output, read) - table.value_at(self.signal_output, read)


def select_lines(lines, numbers):
    numbers = list(numbers)
    repeated = sorted({number for number in numbers if numbers.count(number) > 1})
    if repeated:
        raise MeasurementError(f"line {repeated[0]} is listed twice")
    missing = [number for number in numbers if not 0 <= number < len(lines)]
    if missing:
        raise MeasurementError(f"line {missing[0]} not found, the run has {len(lines)} complete lines")
    return [lines[number] for number in numbers]
