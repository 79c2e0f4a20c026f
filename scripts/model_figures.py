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
        raise MeasureError(f"figures {model:.4g} and {reference:.4g} cannot be compared")
    return 100 * abs(model - reference) / reference


def discharge_lag(waves, wordline, half, volts, ratios, stop):
    """Delay of an equivalent step of full cell current behind the wordline's half-supply crossing.

    volts and ratios tabulate the cell current over its full value against the wordline. The lag is
    the time from the crossing to stop less the charge that the cell has drawn by stop, counted in
    units of full current, so a current that rises with the wordline starts its discharge late.
    """
    volts, ratios = numpy.asarray(volts, float), numpy.asarray(ratios, float)
    if len(volts) < 2 or len(volts) != len(ratios) or numpy.any(numpy.diff(volts) <= 0):
        raise MeasureError("the cell current table needs rising wordline voltages, one ratio each")
    if not numpy.all(numpy.isfinite(ratios)) or ratios.min() < -0.01 or ratios.max() > 1.2:
        raise MeasureError(f"cell current ratios from {ratios.min():.3g} to {ratios.max():.3g} are not physical")
    times = waves["time"]
    crossed = crossing(waves, wordline, half, times[0], stop, True)
    if crossed is None:
        raise MeasureError(f"{wordline} does not rise through {half:.3f} V before {stop * 1e9:.3f} ns")
    # Integrate on a fine grid, as the table bends between the wave's own time points
    grid = numpy.union1d(window(waves, times[0], stop), numpy.linspace(times[0], stop, 20001))
    ratio = numpy.interp(numpy.interp(grid, times, wave(waves, wordline)), volts, ratios)
    # At k = 8 the replica can trip with the wordline still finishing its rise
    if ratio[-1] < 0.75:
        raise MeasureError(f"the cell carries {ratio[-1]:.0%} of its current at {stop * 1e9:.3f} ns, the wordline is not up")
    return (stop - crossed) - float(numpy.trapezoid(ratio, grid))


def droop(full, lowered, fall):
    """Relative loss of cell current per volt that its bitline has fallen, from two held bitline levels."""
    if not all(math.isfinite(value) and value > 0 for value in (full, lowered)) or not fall > 0:
        raise MeasureError(f"currents {full:.3g} and {lowered:.3g} A over {fall:.3g} V give no droop")
    slope = (1 - lowered / full) / fall
    if not 0 <= slope < 1 / fall:
        raise MeasureError(f"the cell current rises or vanishes as its bitline falls ({lowered:.3g} against {full:.3g} A)")
    return slope


def settled_above(waves, name, level, start, stop):
    """Time after which a wave stays above a level up to stop, or start if it never goes below."""
    times, values = waves["time"], wave(waves, name)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run")
    grid = window(waves, start, stop)
    inside = numpy.interp(grid, times, values)
    if inside[-1] <= level:
        raise MeasureError(f"{name} is at {inside[-1]:.3f} V at {stop * 1e9:.3f} ns, not above {level:.3f} V")
    below = numpy.nonzero(inside <= level)[0]
    if not len(below):
        return start
    index = below[-1]
    fraction = (level - inside[index]) / (inside[index + 1] - inside[index])
    return float(grid[index] + fraction * (grid[index + 1] - grid[index]))


def ready_time(waves, nodes, supply, margin, start, stop):
    """Latest time at which every node is back above the supply less a margin and stays there."""
    if not nodes or not 0 < margin < supply:
        raise MeasureError(f"no nodes, or a margin of {margin:.3g} V against {supply:.3g} V")
    return max(settled_above(waves, node, supply - margin, start, stop) for node in nodes)


def write_end(waves, node, complement, supply, fraction, start, stop):
    """Time at which both of a cell's nodes have covered a fraction of their swing in a write."""
    if not 0.5 <= fraction < 1:
        raise MeasureError(f"a write cannot end at {fraction:.0%} of the swing")
    ends, directions = [], []
    for name in (node, complement):
        first, last = (float(numpy.interp(time, waves["time"], wave(waves, name))) for time in (start, stop))
        if abs(last - first) < 0.5 * supply:
            raise MeasureError(f"{name} moves {(last - first) * 1e3:.0f} mV, so the cell does not flip")
        moved = crossing(waves, name, first + fraction * (last - first), start, stop, last > first)
        if moved is None:
            raise MeasureError(f"{name} does not reach {fraction:.0%} of its swing")
        ends.append(moved)
        directions.append(last > first)
    if directions[0] == directions[1]:
        raise MeasureError(f"{node} and {complement} move the same way")
    return max(ends)


def smallest_split(outcomes):
    """Smallest split from which every larger split of one polarity resolves the right way.

    outcomes maps each split in volts (BL above BLB when positive) to the decision, 1 for OUT high,
    0 for OUT low or None for no full-swing decision. The larger of the two polarities is returned.
    """
    worst = 0.0
    for sign in (1, -1):
        splits = sorted((split for split in outcomes if split * sign > 0), key=abs)
        if len(splits) < 2:
            raise MeasureError("the split steps need at least two splits of each polarity")
        wanted = 1 if sign > 0 else 0
        if outcomes[splits[-1]] != wanted:
            raise MeasureError(f"the largest split, {splits[-1] * 1e3:.1f} mV, does not resolve the right way")
        smallest = splits[-1]
        for split in reversed(splits):
            if outcomes[split] != wanted:
                break
            smallest = split
        worst = max(worst, abs(smallest))
    return worst


def decision(waves, out, outb, supply, time):
    """A sense amplifier's decision at a time: 1 for OUT high, 0 for OUT low, None if not yet full swing."""
    if not waves["time"][0] <= time <= waves["time"][-1]:
        raise MeasureError(f"{time * 1e9:.3f} ns lies outside the run")
    swing = (float(numpy.interp(time, waves["time"], wave(waves, out)))
             - float(numpy.interp(time, waves["time"], wave(waves, outb)))) / supply
    if abs(swing) < 0.8:
        return None
    return 1 if swing > 0 else 0


def current_table(waves, control, current, full, start, stop):
    """Current over its full value against a slowly ramped control voltage, as rising voltage steps."""
    times = waves["time"]
    inside = (times >= start) & (times <= stop)
    volts = wave(waves, control)[inside]
    ratios = -wave(waves, current)[inside] / full
    if len(volts) < 2 or not full > 0:
        raise MeasureError(f"no ramp of {control} between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    volts, first = numpy.unique(volts, return_index=True)
    return volts, ratios[first]


def replica_tables(track, select):
    """Check the tracking cell's current against its strap and the select's against strap and RBL.

    track holds one current a strap level, rising. select holds one such row a level of RBL, rising
    with RBL. Both are returned as lists of floats.
    """
    track = [float(value) for value in track]
    select = [[float(value) for value in row] for row in select]
    if len(track) < 2 or len(select) < 2 or any(len(row) != len(track) for row in select):
        raise MeasureError("the replica tables need two strap levels and two RBL levels, every row full")
    if not all(math.isfinite(value) for value in track + sum(select, [])):
        raise MeasureError("a replica table holds a value that is not finite")
    if not track[-1] > 0 or any(later <= earlier for earlier, later in zip(track, track[1:])):
        raise MeasureError("the tracking cell's current does not rise with its strap")
    if not select[-1][0] > select[-1][-1] or not select[-1][0] > 0:
        raise MeasureError("the select's current does not fall as its strap rises")
    if any(later[0] < earlier[0] for earlier, later in zip(select, select[1:])):
        raise MeasureError("the select's current falls as RBL rises")
    return track, select


def slew_volts(rates, delays):
    """Delay added per unit of input fall time, from delays at two or more fall rates (V/s).

    The delay is taken as t0 + V / rate, and V is returned.
    """
    rates, delays = numpy.asarray(rates, float), numpy.asarray(delays, float)
    if len(rates) < 2 or len(rates) != len(delays) or len(set(rates)) < 2:
        raise MeasureError("the detector needs delays at two fall rates or more")
    if not numpy.all(numpy.isfinite(delays)) or not numpy.all(rates > 0) or not numpy.all(delays > 0):
        raise MeasureError("fall rates and delays must be positive")
    volts = float(numpy.polyfit(1 / rates, delays, 1)[0])
    if volts < 0:
        raise MeasureError(f"the delay falls as the input slows ({volts:.3g} V)")
    return volts


def fall_rate(waves, node, level, start, stop, band=0.02):
    """Rate (V/s) at which a node falls through a level, from its crossings a band either side."""
    above = crossing(waves, node, level + band, start, stop, False)
    below = crossing(waves, node, level - band, start if above is None else above, stop, False)
    if above is None or below is None or not below > above:
        raise MeasureError(f"{node} does not fall through {level:.3f} V +- {band * 1e3:.0f} mV")
    return 2 * band / (below - above)
