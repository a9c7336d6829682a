# ----------------------------------------------------------------------------
# vco_measure.py   ring periods, band union, overlap and phases
# ----------------------------------------------------------------------------
import math


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
def read_waves(path, names):
    """Columns of an ngspice wrdata file, which repeats time before every vector."""
    width = 2 * len(names)
    times, columns = [], [[] for _ in names]
    with open(path) as source:
        for number, line in enumerate(source, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != width:
                raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {width}")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: value is not finite")
            times.append(values[0])
            for column, value in zip(columns, values[1::2]):
                column.append(value)
    check_samples(times, columns[0] if columns else [])
    return times, dict(zip(names, columns))


def check_samples(times, values):
    if len(times) < 3 or len(times) != len(values):
        raise MeasureError(f"{len(times)} time points for {len(values)} values")
    for earlier, later in zip(times, times[1:]):
        if not later > earlier:
            raise MeasureError(f"time does not rise at {later:g} s")


def crossings(times, values, level=0.0, rising=True, start=-math.inf, stop=math.inf):
    """Times where values cross level in one direction, linearly interpolated."""
    check_samples(times, values)
    found = []
    for k in range(1, len(times)):
        if times[k] < start or times[k - 1] > stop:
            continue
        before, after = values[k - 1] - level, values[k] - level
        if rising and before < 0 <= after or not rising and before > 0 >= after:
            moment = times[k - 1] + (times[k] - times[k - 1]) * before / (before - after)
            if start <= moment <= stop:
                found.append(moment)
    return found


def difference(first, second):
    if len(first) != len(second):
        raise MeasureError("vectors of unequal length")
    return [x - y for x, y in zip(first, second)]


def average(times, values, start, stop):
    """Time average over [start, stop] by the trapezoid rule."""
    check_samples(times, values)
    if not (stop > start and times[0] <= start and stop <= times[-1]):
        raise MeasureError(f"average window {start:g} to {stop:g} s outside the run")
    area, span = 0.0, 0.0
    for k in range(1, len(times)):
        left, right = max(times[k - 1], start), min(times[k], stop)
        if right <= left:
            continue
        slope = (values[k] - values[k - 1]) / (times[k] - times[k - 1])
        at_left = values[k - 1] + slope * (left - times[k - 1])
        at_right = values[k - 1] + slope * (right - times[k - 1])
        area += 0.5 * (at_left + at_right) * (right - left)
        span += right - left
    return area / span


# ----------------------------------------------------------------------------
# Periods
# ----------------------------------------------------------------------------
def period(edges, count=3, spread=0.02):
    """Mean of the last count periods; they must agree within spread of the mean."""
    if count < 1:
        raise MeasureError("count must be positive")
    if len(edges) < count + 1:
        raise MeasureError(f"{len(edges)} edges, {count + 1} needed")
    last = edges[-(count + 1):]
    periods = [later - earlier for earlier, later in zip(last, last[1:])]
    if min(periods) <= 0:
        raise MeasureError("edges out of order")
    mean = sum(periods) / count
    if (max(periods) - min(periods)) > spread * mean:
        raise MeasureError(f"periods {min(periods):.4g} to {max(periods):.4g} s do not agree")
    return mean


def run_for_periods(edges, settle, count, margin=0.5):
    """Run length that holds count periods after settle, with margin periods
    to spare, at the last period among edges."""
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} edges, 2 needed to size a longer run")
    cycle = edges[-1] - edges[-2]
    if not cycle > 0:
        raise MeasureError("edges out of order")
    return settle + (count + 1 + margin) * cycle


def phases(reference, others, count=3):
    """Lag of each edge list behind the reference edges over the last count
    periods, in degrees from 0 to 360."""
    cycle = period(reference, count)
    result = {}
    for name, edges in others.items():
        lags = []
        for edge in reference[-(count + 1):-1]:
            later = [moment for moment in edges if moment >= edge]
            if not later:
                raise MeasureError(f"no {name} edge after {edge:g} s")
            lags.append((later[0] - edge) / cycle * 360.0 % 360.0)
        if max(lags) - min(lags) > 10:
            raise MeasureError(f"{name} phase moves from {min(lags):.1f} to {max(lags):.1f} degrees")
        result[name] = sum(lags) / len(lags)
    return result


def quadrature_error(lags):
    """Worst distance in degrees of b, c and d from 90, 180 and 270 behind a."""
    wanted = {"b": 90.0, "c": 180.0, "d": 270.0}
    missing = set(wanted) - set(lags)
    if missing:
        raise MeasureError(f"no phase for {', '.join(sorted(missing))}")
    return max(abs((lags[name] - angle + 180.0) % 360.0 - 180.0) for name, angle in wanted.items())


# ----------------------------------------------------------------------------
# Bands
# ----------------------------------------------------------------------------
def check_bands(bands):
    """Each band is (f at vlo, f at vhi); the frequency must rise with vctrl."""
    if not bands:
        raise MeasureError("no bands")
    for index, band in enumerate(bands):
        if len(band) != 2:
            raise MeasureError(f"band {index} has {len(band)} ends")
        low, high = band
        if not (math.isfinite(low) and math.isfinite(high) and low > 0):
            raise MeasureError(f"band {index} has no valid frequency")
        if not high > low:
            raise MeasureError(f"band {index} falls with vctrl ({low:g} to {high:g})")


def covered_span(bands, target):
    """Ends of the gap-free union of bands that holds target."""
    check_bands(bands)
    if not any(lower <= target <= upper for lower, upper in bands):
        raise MeasureError(f"no band holds {target:g}")
    low = high = target
    grown = True
    while grown:
        grown = False
        for lower, upper in bands:
            if lower <= high and upper >= low and (lower < low or upper > high):
                low, high = min(low, lower), max(high, upper)
                grown = True
    return low, high


OUT_OF_ORDER_PCT = -100.0


def least_overlap_pct(bands):
    """Least overlap of neighbouring bank codes as a share of the step between
    their centres. Bands are in bank-code order. A code that is not lower than
    the one before it breaks the bank's order, and the pair counts as
    OUT_OF_ORDER_PCT, a failing overlap."""
    check_bands(bands)
    if len(bands) < 2:
        raise MeasureError("two bands or more are needed")
    worst = math.inf
    for upper_band, lower_band in zip(bands, bands[1:]):
        step = sum(upper_band) / 2 - sum(lower_band) / 2
        if not step > 0:
            worst = min(worst, OUT_OF_ORDER_PCT)
            continue
        overlap = min(upper_band[1], lower_band[1]) - max(upper_band[0], lower_band[0])
        worst = min(worst, 100.0 * overlap / step)
    return worst


def frequency_change_pct(before, after):
    if not (before > 0 and after > 0):
        raise MeasureError("frequencies must be positive")
    return 100.0 * abs(after - before) / before


# ----------------------------------------------------------------------------
# One stage
# ----------------------------------------------------------------------------
def one_period(times, values, start, cycle, points):
    """values over [start, start + cycle] resampled at points equal steps,
    with the last sample set to the first so that the waveform repeats."""
    check_samples(times, values)
    if points < 4 or not cycle > 0:
        raise MeasureError("a period needs four points or more and a positive length")
    if start < times[0] or start + cycle > times[-1]:
        raise MeasureError("period outside the run")
    result, k = [], 1
    for index in range(points):
        moment = start + cycle * index / points
        while times[k] < moment:
            k += 1
        share = (moment - times[k - 1]) / (times[k] - times[k - 1])
        result.append(values[k - 1] + share * (values[k] - values[k - 1]))
    return [cycle * index / points for index in range(points + 1)], result + result[:1]


def stage_delay(times, stage_in, stage_out, count=4):
    """Mean delay from each zero crossing of the input difference to the next
    opposite crossing of the output difference, over the last count cycles of
    each direction. The stage inverts, so a rising input gives a falling output."""
    delays = []
    for rising in (True, False):
        inputs = crossings(times, stage_in, 0.0, rising)
        outputs = crossings(times, stage_out, 0.0, not rising)
        if len(inputs) < count + 1:
            raise MeasureError(f"{len(inputs)} input crossings, {count + 1} needed")
        for edge in inputs[-(count + 1):-1]:
            later = [moment for moment in outputs if moment > edge]
            if not later:
                raise MeasureError(f"no output crossing after {edge:g} s")
            delays.append(later[0] - edge)
    mean = sum(delays) / len(delays)
    if max(delays) - min(delays) > 0.1 * mean:
        raise MeasureError(f"stage delays {min(delays):.4g} to {max(delays):.4g} s do not agree")
    return mean


def excess_phase_deg(delay, frequency):
    """Phase of an inverting stage beyond its inversion."""
    if not (delay > 0 and frequency > 0):
        raise MeasureError("delay and frequency must be positive")
    return 360.0 * delay * frequency


def predicted_frequency(delay):
    """Four-net ring of two inverting stages: one period is four stage delays."""
    if not delay > 0:
        raise MeasureError("delay must be positive")
    return 1.0 / (4.0 * delay)


def prediction_error_pct(predicted, measured):
    return frequency_change_pct(measured, predicted)
