#!/usr/bin/env python3
"""Figures of the model testbench's block simulations and of its whole-macro read."""
import math
import re

import numpy

from measure import MeasureError, crossing, wave

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def window(waves, start, stop):
    times = waves["time"]
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run")
    return numpy.union1d(times[(times > start) & (times < stop)], [start, stop])


def charge(waves, current, start, stop):
    """Charge that flows into a source's positive terminal from the circuit over a time window."""
    grid = window(waves, start, stop)
    return float(numpy.trapezoid(numpy.interp(grid, waves["time"], wave(waves, current)), grid))


def capacitance(waves, node, current, start, stop):
    """Capacitance that a source sees, from the charge it takes back while it moves its node."""
    grid = window(waves, start, stop)
    volts = numpy.interp([start, stop], waves["time"], wave(waves, node))
    swing = volts[0] - volts[1]
    if abs(swing) < 1e-3:
        raise MeasureError(f"{node} moves only {swing * 1e3:.3f} mV in the window")
    farads = charge(waves, current, start, stop) / swing
    if not farads > 0:
        raise MeasureError(f"{node} shows a capacitance of {farads:.3g} F")
    return farads


def current_at(waves, current, time):
    """Current that a source delivers into the circuit at one time."""
    times = waves["time"]
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"{time * 1e9:.3f} ns lies outside the run")
    return -float(numpy.interp(time, times, wave(waves, current)))


def delay(waves, start_node, start_level, start_rising, end_node, end_level, end_rising, after, before):
    """Time from one crossing to the first later crossing of another node within a window."""
    begin = crossing(waves, start_node, start_level, after, before, start_rising)
    if begin is None:
        raise MeasureError(f"{start_node} does not {'rise' if start_rising else 'fall'} through {start_level:.3f} V")
    end = crossing(waves, end_node, end_level, begin, before, end_rising)
    if end is None:
        raise MeasureError(f"{end_node} does not {'rise' if end_rising else 'fall'} through {end_level:.3f} V"
                           f" after {start_node}")
    return end - begin


def trip_point(waves, input_node, output_node, level, after):
    """Input voltage at which a slowly falling input makes the output rise through a level."""
    time = crossing(waves, output_node, level, after, waves["time"][-1], True)
    if time is None:
        raise MeasureError(f"{output_node} does not rise through {level:.3f} V")
    return float(numpy.interp(time, waves["time"], wave(waves, input_node)))


def sensitivity(nominal, plus, minus, step):
    """Relative slope and curvature of a current against an offset, from three points a step apart."""
    if not all(math.isfinite(value) and value > 0 for value in (nominal, plus, minus)) or step <= 0:
        raise MeasureError(f"currents {nominal:.3g}, {plus:.3g}, {minus:.3g} A do not give a sensitivity")
    slope = (plus - minus) / (2 * step * nominal)
    curve = (plus + minus - 2 * nominal) / (2 * step * step * nominal)
    return slope, curve


def strength(total, single):
    """Tracking strength, the enabled cells' current over one cell's."""
    if not (math.isfinite(total) and math.isfinite(single)) or single <= 0:
        raise MeasureError(f"tracking currents {total:.3g} and {single:.3g} A give no strength")
    return total / single


def access_times(waves, reads, previous, supply):
    """Clock to the last toggled Q bit of every read, with the word that Q held before each.

    reads holds (clock edge, end of the window, word read) in order.
    """
    times = []
    for clock_edge, stop, word in reads:
        toggled = [bit for bit in range(16) if ((word ^ previous) >> bit) & 1]
        if not toggled:
            raise MeasureError(f"the read at {clock_edge * 1e9:.3f} ns toggles no bit of Q")
        clock = crossing(waves, "clk", supply / 2, clock_edge - 0.5e-9, stop, True)
        if clock is None:
            raise MeasureError(f"no clock edge near {clock_edge * 1e9:.3f} ns")
        last = clock
        for bit in toggled:
            moved = crossing(waves, f"q{bit}", supply / 2, clock, stop, bool((word >> bit) & 1))
            if moved is None:
                raise MeasureError(f"Q{bit} does not move in the read at {clock_edge * 1e9:.3f} ns")
            last = max(last, moved)
        times.append(last - clock)
        previous = word
    return times


def read_figures(text, names):
    """Named figures printed as 'name = value', each required once and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            try:
                value = float(match[2])
            except ValueError:
                raise MeasureError(f"{match[1]} is printed as {match[2]!r}") from None
            if match[1] in found or not math.isfinite(value):
                raise MeasureError(f"{match[1]} is printed twice or is not finite")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the output")
    return found


def error_pct(model, reference):
    if not reference > 0 or not model > 0:
        raise MeasureError(f"access times {model:.4g} and {reference:.4g} cannot be compared")
    return 100 * abs(model - reference) / reference
