"""Reads the waveforms that a bench writes with ngspice's wrdata (wr_singlescale, wr_vecnames)."""
import bisect
import math


class WaveformError(Exception):
    pass


class Waveforms:
    def __init__(self, time, columns):
        self.time = time
        self.columns = columns

    def __contains__(self, name):
        return name.lower() in self.columns

    def trace(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise WaveformError(f"no trace named {name}") from None

    def value(self, name, time):
        """Linear interpolation of a trace at a time inside the run."""
        values = self.trace(name)
        if not self.time[0] <= time <= self.time[-1]:
            raise WaveformError(f"{name}: {time:g} s lies outside the run")
        index = bisect.bisect_right(self.time, time)
        if index >= len(self.time):
            return values[-1]
        before = index - 1
        span = self.time[index] - self.time[before]
        if span <= 0:
            return values[index]
        share = (time - self.time[before]) / span
        return values[before] + share * (values[index] - values[before])

    def crossing(self, name, level, rising, start, stop):
        """First time in [start, stop] at which a trace crosses level in the given direction, or None."""
        values = self.trace(name)
        first = max(bisect.bisect_left(self.time, start), 1)
        for index in range(first, len(self.time)):
            if self.time[index - 1] > stop:
                break
            low, high = values[index - 1], values[index]
            hit = (low < level <= high) if rising else (low > level >= high)
            if hit:
                share = (level - low) / (high - low)
                moment = self.time[index - 1] + share * (self.time[index] - self.time[index - 1])
                if start <= moment <= stop:
                    return moment
        return None

    def span(self, time):
        """Length of the solver step that contains a time inside the run."""
        if not self.time[0] < time <= self.time[-1]:
            raise WaveformError(f"{time:g} s lies outside the run's steps")
        index = bisect.bisect_left(self.time, time)
        return self.time[index] - self.time[index - 1]

    def longest_step(self, start, stop):
        """The longest solver step that overlaps [start, stop], and the time at which it begins."""
        if not self.time[0] <= start < stop <= self.time[-1]:
            raise WaveformError(f"window {start:g} to {stop:g} s lies outside the run")
        longest, begins = 0.0, start
        first = max(bisect.bisect_right(self.time, start), 1)
        for index in range(first, len(self.time)):
            if self.time[index - 1] >= stop:
                break
            span = self.time[index] - self.time[index - 1]
            if span > longest:
                longest, begins = span, self.time[index - 1]
        return longest, begins

    def deviation(self, name, level, start, stop):
        """Largest distance of a trace from a level over [start, stop], on its own samples and both ends."""
        values = self.trace(name)
        largest = max(abs(self.value(name, start) - level), abs(self.value(name, stop) - level))
        first = bisect.bisect_right(self.time, start)
        for index in range(first, len(self.time)):
            if self.time[index] >= stop:
                break
            largest = max(largest, abs(values[index] - level))
        return largest

    def average(self, name, start, stop):
        """Time average of a trace over [start, stop] by the trapezoid rule on its own samples."""
        if not self.time[0] <= start < stop <= self.time[-1]:
            raise WaveformError(f"{name}: window {start:g} to {stop:g} s lies outside the run")
        values = self.trace(name)
        area = 0.0
        first = max(bisect.bisect_right(self.time, start), 1)
        for index in range(first, len(self.time)):
            left, right = self.time[index - 1], self.time[index]
            if left >= stop:
                break
            if right <= left:
                continue
            low, high = max(left, start), min(right, stop)
            slope = (values[index] - values[index - 1]) / (right - left)
            at_low = values[index - 1] + slope * (low - left)
            at_high = values[index - 1] + slope * (high - left)
            area += 0.5 * (at_low + at_high) * (high - low)
        return area / (stop - start)


def read(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise WaveformError(f"{path}: too short to hold waveforms")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise WaveformError(f"{path}: the first line must name the time and every trace once")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where {len(names)} are named")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: a value is not finite")
        if rows and row[0] < rows[-1][0]:
            raise WaveformError(f"{path}:{number}: time runs backwards")
        rows.append(row)
    time = [row[0] for row in rows]
    columns = {name: [row[index] for row in rows] for index, name in enumerate(names) if index}
    return Waveforms(time, columns)
