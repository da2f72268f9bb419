"""Waveform files and their measurements."""


class WaveError(Exception):
    """A waveform that is missing, garbled or never does what a measurement needs."""


def read_table(path, names):
    """Read an ngspice wrdata file written with wr_singlescale: time, then one
    column per name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror}") from error
    if not lines:
        raise WaveError(f"{path}: no samples")
    columns = {name: [] for name in ["time"] + list(names)}
    for number, fields in enumerate(lines, 1):
        if len(fields) != len(names) + 1:
            raise WaveError(f"{path}:{number}: {len(fields)} columns, expected {len(names) + 1}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from error
        for name, value in zip(columns, values):
            columns[name].append(value)
    times = columns["time"]
    if any(b < a for a, b in zip(times, times[1:])):
        raise WaveError(f"{path}: time runs backwards")
    return columns


def crossing(times, values, level, after=0.0):
    """First time after `after` at which the waveform crosses `level`."""
    for k in range(1, len(values)):
        if times[k] <= after:
            continue
        a, b = values[k - 1], values[k]
        if (a - level) * (b - level) <= 0 and a != b:
            return times[k - 1] + (level - a) * (times[k] - times[k - 1]) / (b - a)
    raise WaveError(f"the waveform never crosses {level:.4g} V")


def swing(values):
    """Start and end of a waveform that changes state once."""
    return values[0], values[-1]


def threshold(start, end, percent):
    return start + (end - start) * percent / 100.0


def delay(times, source, target, source_levels, percent=50.0):
    """Delay from the source crossing its threshold, between its two levels, to the
    target crossing the same share of its own swing."""
    low, high = source_levels
    start = crossing(times, source, threshold(low, high, percent))
    first, last = swing(target)
    if abs(last - first) < 1e-6:
        raise WaveError("the output does not switch")
    return crossing(times, target, threshold(first, last, percent), after=start) - start


def transition(times, target, lower=20.0, upper=80.0):
    """Time between the lower and upper thresholds of a waveform's own swing."""
    first, last = swing(target)
    if abs(last - first) < 1e-6:
        raise WaveError("the output does not switch")
    a = crossing(times, target, threshold(first, last, lower))
    b = crossing(times, target, threshold(first, last, upper), after=a)
    return b - a


def charge(times, current):
    """Charge that a current carries over the whole run, by the trapezoid rule."""
    total = 0.0
    for k in range(1, len(times)):
        total += 0.5 * (current[k] + current[k - 1]) * (times[k] - times[k - 1])
    return total



def interpolate(times, values, time):
    """The waveform's value at one time, linear between samples."""
    for k in range(1, len(times)):
        if times[k] >= time:
            if times[k] == times[k - 1]:
                return values[k]
            return values[k - 1] + (values[k] - values[k - 1]) * (time - times[k - 1]) / (times[k] - times[k - 1])
    raise WaveError(f"the run ends at {times[-1]:.4g} s, before {time:.4g} s")


def drawn_charge(times, current, start, settled_share=0.25, tolerance=0.01):
    """Charge that a supply current delivers from start to the end of the run beyond its settled value,
    the last sample. The current must have settled over the last share of that window, to within the
    tolerance of its largest excursion, or the window is too short for the charge to mean anything."""
    if len(times) < 2 or not times[0] <= start < times[-1]:
        raise WaveError(f"the run from {times[0]:.4g} s to {times[-1]:.4g} s does not hold the edge at {start:.4g} s")
    settled = current[-1]
    total = 0.0
    excursion = 0.0
    late = times[-1] - settled_share * (times[-1] - start)
    moving = 0.0
    previous = (start, interpolate(times, current, start) - settled)
    for time, value in zip(times, current):
        if time <= start:
            continue
        excess = value - settled
        total += 0.5 * (previous[1] + excess) * (time - previous[0])
        excursion = max(excursion, abs(excess))
        if time >= late:
            moving = max(moving, abs(excess))
        previous = (time, excess)
    if moving > tolerance * excursion:
        raise WaveError(f"the supply current still moves by {moving:.4g} A in the last {settled_share:.0%} of the run, "
                        f"against an excursion of {excursion:.4g} A; the run does not settle")
    return total
