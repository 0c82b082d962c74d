#!/usr/bin/env python3
"""Figures of the stelric benches, from the waveforms that their decks write with wrdata."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def words(path):
    """The words of each line of a text file that is not blank."""
    try:
        with open(path) as handle:
            return [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


def numbers(path, lines):
    try:
        return np.array([[float(word) for word in line] for line in lines])
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not numbers") from None


def read(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    lines = words(path)
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no values")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names) or names[0] not in ("time", "frequency"):
        raise MeasureError(f"{path} has no header of distinct names starting with its scale")
    rows = numbers(path, lines[1:])
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path} has rows of another width than its header")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) < 0):
        raise MeasureError(f"{path} holds a value that is not finite, or time runs backwards")
    return {name: rows[:, index] for index, name in enumerate(names)}


def read_ac(path):
    """Complex vectors of a wrdata file of an ac analysis, written with wr_singlescale and wr_vecnames:
    the frequency, then each vector as a pair of columns of one name, real and imaginary."""
    lines = words(path)
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no response")
    names = [name.lower() for name in lines[0]]
    pairs = names[1:]
    if names[0] != "frequency" or len(pairs) % 2 or pairs[0::2] != pairs[1::2] or len(set(pairs[0::2])) != len(pairs) // 2:
        raise MeasureError(f"{path} has no header of the frequency and pairs of one name")
    rows = numbers(path, lines[1:])
    if rows.ndim != 2 or rows.shape[1] != len(names) or not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) <= 0):
        raise MeasureError(f"{path} has rows of another width than its header, a value that is not finite, or no rising frequency")
    data = {"frequency": rows[:, 0]}
    for index, name in enumerate(pairs[0::2]):
        data[name] = rows[:, 1 + 2 * index] + 1j * rows[:, 2 + 2 * index]
    return data


def column(data, name):
    if name not in data:
        raise MeasureError(f"the waveform has no column {name}")
    return data[name]


def at(data, name, time):
    scale = column(data, "time")
    if not scale[0] <= time <= scale[-1]:
        raise MeasureError(f"{name} is asked for at {time:g} s, outside the run")
    return float(np.interp(time, scale, column(data, name)))


def crossings(data, name, level, direction):
    """Times where a column crosses a level, rising (+1) or falling (-1), linearly interpolated. The level
    may be a number or an array on the run's time points."""
    scale, wave = data["time"], column(data, name) - level
    found = []
    for index in np.nonzero((wave[:-1] * direction < 0) & (wave[1:] * direction >= 0))[0]:
        share = wave[index] / (wave[index] - wave[index + 1])
        found.append(float(scale[index] + share * (scale[index + 1] - scale[index])))
    return found


def mean(data, name, start, stop):
    """Average of a column over a window, by the trapezoid rule on the simulator's own points."""
    scale = data["time"]
    if not scale[0] <= start < stop <= scale[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s of {name} lies outside the run")
    inside = (scale > start) & (scale < stop)
    times = np.concatenate(([start], scale[inside], [stop]))
    values = np.interp(times, scale, column(data, name))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (stop - start))


def extremes(data, name, start, stop):
    """Lowest and highest level of a column over a window, on the simulator's own points and its ends."""
    scale = data["time"]
    if not scale[0] <= start < stop <= scale[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s of {name} lies outside the run")
    inside = (scale > start) & (scale < stop)
    values = np.concatenate((column(data, name)[inside], [at(data, name, start), at(data, name, stop)]))
    return float(np.min(values)), float(np.max(values))


def samples(data, follow_supply=False):
    """(time, differential output, valid flag) at each falling edge of ph2, where the host samples.
    The valid flag is judged against half the supply at that moment, which may still be ramping. The edges
    are found at half the final supply, or with follow_supply at half the supply of each moment."""
    taken = []
    level = column(data, "v(vdd)") / 2 if follow_supply else at(data, "v(vdd)", data["time"][-1]) / 2
    for edge in crossings(data, "v(ph2)", level, -1):
        half = at(data, "v(vdd)", edge) / 2
        taken.append((edge, at(data, "v(outp)", edge) - at(data, "v(outn)", edge),
                      at(data, "v(valid)", edge) > half))
    return taken


def replica_capacitance(data):
    """The replica's capacitance from the charge that its ramp drew, over the middle half of the run."""
    scale = data["time"]
    start, stop = scale[0] + (scale[-1] - scale[0]) / 4, scale[-1] - (scale[-1] - scale[0]) / 4
    swing = at(data, "v(rep)", stop) - at(data, "v(rep)", start)
    if swing <= 0:
        raise MeasureError("the replica's ramp does not rise")
    return -mean(data, "i(vrep)", start, stop) * (stop - start) / swing


def droop_fit(data, start, stop):
    """Straight line through the differential output over a window, as (slope, value at the window's end)."""
    scale = data["time"]
    inside = (scale >= start) & (scale <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three points between {start:g} and {stop:g} s to fit the droop")
    vdiff = column(data, "v(outp)")[inside] - column(data, "v(outn)")[inside]
    slope, end_value = np.polyfit(scale[inside] - stop, vdiff, 1)
    return float(slope), float(end_value)


def settling(data, rise, width, fall, guard=20e-9, fit=4e-6):
    """Settling error and droop in the long last ph2, which starts at rise and falls at fall. The early value
    is read where the measured period would have sampled and the settled value at the end of the long ph2,
    both a guard time ahead of their edge, so neither carries an edge's feedthrough. The leakage droop is
    fitted as a line over the last microseconds and taken out by extrapolating back to the early time."""
    early_time, end_time = rise + width - guard, fall - guard
    if end_time - fit <= early_time:
        raise MeasureError("the long ph2 leaves no room to fit its droop after the settling time")
    slope, end_value = droop_fit(data, end_time - fit, end_time)
    settled = end_value + slope * (early_time - end_time)
    if settled == 0:
        raise MeasureError("the settled output is zero")
    early = at(data, "v(outp)", early_time) - at(data, "v(outn)", early_time)
    return {"settle_error_pct": abs(early / settled - 1) * 100, "droop_pct": (1 - end_value / settled) * 100}


def conversion(data, dc, vex, period):
    """Conversion error, settling error and droop, summing-node common-mode shift, the range of the input
    common-mode feedback's output in the measured ph2, and active power."""
    taken = samples(data)
    valid = [sample for sample in taken[:-1] if sample[2]]
    if len(valid) < 3:
        raise MeasureError(f"only {len(valid)} valid samples come before the long ph2, and the third is measured")
    time, vdiff, _ = valid[2]
    cf = replica_capacitance(data)
    half = at(data, "v(vdd)", time) / 2
    ph1e_fall = [edge for edge in crossings(data, "v(ph1e)", half, -1) if time - period < edge < time]
    if len(ph1e_fall) != 1:
        raise MeasureError("no single ph1e falling edge in the measured period")
    common = [(at(data, "v(xfe.inp)", moment) + at(data, "v(xfe.inn)", moment)) / 2 for moment in (ph1e_fall[0] - 10e-9, time)]
    rises = crossings(data, "v(ph2)", half, 1)
    measured_rise = max([rise for rise in rises if rise < time], default=-math.inf)
    width = time - measured_rise
    if not width < period or rises[-1] + width >= taken[-1][0]:
        raise MeasureError("the last ph2 is no longer than the measured one")
    icm_low, icm_high = extremes(data, "v(xfe.xdut.xana.icm)", measured_rise, time)
    power = sum(-mean(data, f"i({source})", time - period, time) * at(data, f"v({node})", time)
                for source, node in (("vvdd", "vdd"), ("vvex", "vexs"), ("vvcm", "vcms")))
    return {
        "gain_error_pct": (vdiff / (2 * dc * vex / cf) - 1) * 100,
        **settling(data, rises[-1], width, taken[-1][0]),
        "xcm_shift_mv": (common[1] - common[0]) * 1000,
        "icm_min_v": icm_low,
        "icm_max_v": icm_high,
        "icm_headroom_v": at(data, "v(vdd)", time) - icm_high,
        "active_mw": power * 1000,
        "cf_ff": cf * 1e15,
    }


def offset(data, vex):
    valid = [sample for sample in samples(data) if sample[2]]
    if len(valid) < 3:
        raise MeasureError(f"only {len(valid)} valid samples, and the third is measured")
    return {"offset_ff": valid[2][1] * replica_capacitance(data) / (2 * vex) * 1e15}


def noise(data, vex):
    """Input-referred noise per sample from the integrated .noise results of each phase: the charge-transfer
    noise at the output, the noise frozen on the summing nodes when S1 opens, which reaches the output
    through the noise gain (Csum + Cf) / Cf measured in the same run, and the kT/C noise frozen on the
    feedback plates."""
    parts = {name: column(data, name)[0] for name in ("transfer_v2", "summing_v2", "plate_v2", "cf", "noise_gain")}
    if min(parts.values()) <= 0:
        raise MeasureError("a noise power, the feedback capacitance or the noise gain is not positive")
    gain = parts["noise_gain"]
    if gain <= 1:
        raise MeasureError(f"a noise gain of {gain:g} leaves no capacitance on the summing node")
    total = math.sqrt(parts["transfer_v2"] + parts["summing_v2"] * gain**2 + parts["plate_v2"])
    return {"noise_ff": total * parts["cf"] / (2 * vex) * 1e15, "transfer_mv": math.sqrt(parts["transfer_v2"]) * 1e3,
            "frozen_mv": math.sqrt(parts["summing_v2"]) * gain * 1e3, "plate_mv": math.sqrt(parts["plate_v2"]) * 1e3,
            "noise_gain": gain, "csum_pf": (gain - 1) * parts["cf"] * 1e12}


def middlebrook(voltage_ratio, returned_current):
    """Loop gain from a series voltage injection and a shunt current injection at one break. The voltage
    ratio is -v(y)/v(x) across the series source; the current is what returns from the y side for a unit
    current injected at x, so the current ratio is -i/(i + 1)."""
    current_ratio = -returned_current / (returned_current + 1)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margin(frequency, loop, check=1e3, lag_deg=100, lead_deg=45):
    """Crossover frequency and phase margin of a loop gain that is positive at low frequency. The phase is
    unwrapped from the lowest frequency. At the check frequency it must lie between a pole's lag and a small
    lead, or the loop is not negative feedback there and has no margin: a positive-feedback loop shows
    +90 to 180 degrees, which a test of the magnitude of the phase alone cannot tell from a lag."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if not -lag_deg < np.interp(math.log10(check), np.log10(frequency), phase) < lead_deg:
        raise MeasureError(f"the loop is not negative feedback at {check:g} Hz")
    falling = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not len(falling):
        raise MeasureError("the loop gain never falls through unity")
    index = falling[0]
    low, high = np.log10(frequency[index:index + 2])
    share = -np.log10(magnitude[index]) / (np.log10(magnitude[index + 1]) - np.log10(magnitude[index]))
    crossover = low + share * (high - low)
    return 10**crossover, 180 + float(np.interp(crossover, [low, high], phase[index:index + 2]))


BOOSTERS = {"pgaten": "pn", "pgatep": "pp", "ngaten": "nn", "ngatep": "np"}


def stability(data):
    """Phase margins of the five loops of the stability bench and of the four cascode booster loops, each broken
    at the cascode gate that its booster drives. pm_booster_deg is the lowest booster margin and fc_booster_hz
    the crossover of that loop."""
    frequency = data["frequency"]
    loops = {
        "pm_deg": middlebrook(column(data, "tva"), column(data, "iaa")),
        "pm_az_deg": middlebrook(column(data, "tvb"), column(data, "iab")),
        "pm_icm_deg": middlebrook(column(data, "tvi"), column(data, "iai")),
        "pm_cm_deg": -column(data, "cm_forward") * column(data, "cm_back"),
        "pm_icm_az_deg": -column(data, "az_forward") * column(data, "az_back"),
    }
    for gate, suffix in BOOSTERS.items():
        loops[f"pm_{gate}_deg"] = middlebrook(column(data, f"tv{suffix}"), column(data, f"ia{suffix}"))
    figures = {}
    for name, loop in loops.items():
        crossover, phase_margin = margin(frequency, loop)
        figures[name] = phase_margin
        figures[name.replace("pm_", "fc_").replace("_deg", "_hz")] = crossover
    worst = min(BOOSTERS, key=lambda gate: figures[f"pm_{gate}_deg"])
    figures["pm_booster_deg"] = figures[f"pm_{worst}_deg"]
    figures["fc_booster_hz"] = figures[f"fc_{worst}_hz"]
    return figures


UNIT_CURRENT = 5e-6


def startup(data, band=0.01, tail=2e-6, settle_band=1e-3, settle_allowed=5e-6):
    """Time from pd falling until the reference copy stays within the band of its final value, the mean of the
    run's last microseconds, and until bias ready last rises. The bias lines must stay within their settle band
    from the allowed time after that rise, and the spare is what is left of it. A reference that never reaches half the unit current has not started, and its
    time is then the whole run after pd fell."""
    scale = column(data, "time")
    falls = crossings(data, "v(pd)", at(data, "v(vdd)", scale[-1]) / 2, -1)
    if len(falls) != 1:
        raise MeasureError(f"pd falls {len(falls)} times, not once")
    current = -column(data, "i(vcopy)") if mean(data, "i(vcopy)", scale[-1] - tail, scale[-1]) < 0 else column(data, "i(vcopy)")
    final = float(np.mean(current[scale >= scale[-1] - tail]))
    if final < UNIT_CURRENT / 2:
        return {"ref_start_us": (scale[-1] - falls[0]) * 1e6, "started": 0.0}
    outside = np.nonzero((np.abs(current / final - 1) > band) & (scale > falls[0]))[0]
    settled = scale[outside[-1] + 1] if len(outside) else falls[0]
    figures = {"ref_start_us": (settled - falls[0]) * 1e6, "started": 1.0}
    ready = [time for time in crossings(data, "v(brdy)", at(data, "v(vdd)", scale[-1]) / 2, 1) if time > falls[0]]
    if ready:
        figures["brdy_us"] = (ready[-1] - falls[0]) * 1e6
        lines = [name for name in BIAS_LINES if name in data]
        if lines:
            settled_lines = max(settled_after(data, name, settle_band, tail) for name in lines)
            figures["bias_settle_us"] = (settled_lines - falls[0]) * 1e6
            figures["bias_spare_us"] = (ready[-1] + settle_allowed - settled_lines) * 1e6
    return figures


BIAS_LINES = ["v(vbn)", "v(vbp)", "v(vcn)", "v(vcp)", "v(vns)", "v(vps)"]


def settled_after(data, name, band, tail):
    """Time after which a column stays within a relative band of its final value, the mean of the run's last
    microseconds."""
    scale = column(data, "time")
    final = mean(data, name, scale[-1] - tail, scale[-1])
    outside = np.nonzero(np.abs(column(data, name) - final) > band * abs(final))[0]
    if not len(outside):
        return float(scale[0])
    if outside[-1] + 1 >= len(scale) or scale[outside[-1] + 1] > scale[-1] - tail:
        raise MeasureError(f"{name} has not settled before the last microseconds of the run")
    return float(scale[outside[-1] + 1])


def first_high(data, name, after):
    """Time at which a logic column first rises above half the supply after the given time."""
    scale = column(data, "time")
    high = column(data, name) - column(data, "v(vdd)") / 2
    rising = np.nonzero((high[:-1] < 0) & (high[1:] >= 0) & (scale[1:] > after))[0]
    if not len(rising):
        raise MeasureError(f"{name} never rises during the ramp")
    index = rising[0]
    share = high[index] / (high[index] - high[index + 1])
    return scale[index] + share * (scale[index + 1] - scale[index])


def ramp(data, after=50e-6):
    """Supply at which bias ready, and then the sequencer's valid flag, first rise above half the supply
    during the ramp, and bias ready's level at the end. Before the given time the supply is too low for the
    comparison to mean anything."""
    scale = column(data, "time")
    current = abs(at(data, "i(vcopy)", scale[-1]))
    figures = {"brdy_vdd_v": at(data, "v(vdd)", first_high(data, "v(brdy)", after)),
               "brdy_final": at(data, "v(brdy)", scale[-1]), "iref_rel": current / UNIT_CURRENT}
    if "v(valid)" in data:
        figures["valid_vdd_v"] = at(data, "v(vdd)", first_high(data, "v(valid)", after))
    return figures


def edge_distances(data, wakes):
    """For each wake, a fall of pd and its first valid sample, the rise of bias ready that the sequencer
    counts from, the last before that sample: its delay after the fall, the time to it from the ph1 rising
    edge before it and from it to the next, and how many times bias ready rose in between."""
    half = at(data, "v(vdd)", data["time"][-1]) / 2
    ready = crossings(data, "v(xfe.xdut.brdy)", half, 1)
    edges = crossings(data, "v(ph1)", half, 1)
    delays, after, before, counts = [], [], [], []
    for fall, sample in wakes:
        rises = [time for time in ready if fall < time < sample]
        if not rises:
            raise MeasureError(f"bias ready does not rise between pd falling at {fall:g} s and the first valid sample")
        previous = [edge for edge in edges if edge <= rises[-1]]
        following = [edge for edge in edges if edge > rises[-1]]
        if not previous or not following:
            raise MeasureError(f"bias ready rises at {rises[-1]:g} s without a ph1 rising edge on each side")
        delays.append(rises[-1] - fall)
        after.append(rises[-1] - previous[-1])
        before.append(following[0] - rises[-1])
        counts.append(len(rises))
    return delays, after, before, counts


def wakeup(data, settled_periods=10, limit_pct=0.1):
    """For each fall of pd, the time to the first sampling edge flagged valid and that sample's error
    against the last sample of the run, which must have settled to a fiftieth of the limit. Over the whole run, the samples flagged valid
    whose output is off that sample by more than the limit. The delays of bias ready, its distances to the
    ph1 rising edges and the number of its rises in a wake show which phases against ph1 the run has met."""
    taken = samples(data)
    final_half = at(data, "v(vdd)", data["time"][-1]) / 2
    falls = crossings(data, "v(pd)", final_half, -1)
    if not falls:
        raise MeasureError("pd never falls")
    if not taken or not taken[-1][2]:
        raise MeasureError("the last sample of the run is not flagged valid, so nothing settled to compare with")
    settled = taken[-1][1]
    if settled == 0:
        raise MeasureError("the settled output is zero")
    times, errors, wakes = [], [], []
    for fall in falls:
        after = [sample for sample in taken if sample[0] > fall]
        first = next((index for index, sample in enumerate(after) if sample[2]), None)
        if first is None:
            raise MeasureError(f"after pd falls at {fall:g} s, no sample is flagged valid")
        times.append((after[first][0] - fall) * 1e6)
        errors.append(abs(after[first][1] / settled - 1) * 100)
        wakes.append((fall, after[first][0]))
    last = [sample for sample in taken if sample[0] > falls[-1]]
    first = next(index for index, sample in enumerate(last) if sample[2])
    if len(last) - first <= settled_periods or not all(sample[2] for sample in last[first:]):
        raise MeasureError(f"the run does not end with {settled_periods} valid periods after the last wake")
    if abs(taken[-2][1] / settled - 1) * 100 > limit_pct / 50:
        raise MeasureError("the output still drifts over the last period of the run, so it is no settled reference")
    wrong = sum(abs(vdiff / settled - 1) * 100 > limit_pct for _, vdiff, flag in taken if flag)
    delays, after_edge, before_edge, counts = edge_distances(data, wakes)
    return {"valid_us": max(times), "valid_error_pct": max(errors), "wake_wrong_valid": wrong, "wakes": len(falls),
            "brdy_min_us": min(delays) * 1e6, "brdy_max_us": max(delays) * 1e6, "brdy_rises": max(counts),
            "brdy_after_edge_ns": min(after_edge) * 1e9, "brdy_before_edge_ns": min(before_edge) * 1e9}


def holds(supplies, tolerance):
    """Runs of consecutive samples taken at one supply, as (supply, first index, index after the last)."""
    runs = []
    for index, supply in enumerate(supplies):
        if runs and abs(supply - runs[-1][0]) <= tolerance:
            runs[-1][2] = index + 1
        else:
            runs.append([supply, index, index + 1])
    return [tuple(run) for run in runs]


def furthest(values):
    return max(values, key=abs)


def supplyramp(data, limit_pct=0.1, bound_pct=3.0, settled_pct=0.01, tolerance=1e-3):
    """Samples flagged valid while the supply climbs in steps with pd low. The ramp ends where the supply
    first falls, and the run then holds each of its upper steps in turn. A sample flagged valid on the way up
    is wrong if it is off the settled conversion at its own supply by more than the limit, or off
    2 dc vex / cf by more than the bound. The settled conversion at a supply is the last sample of the last
    hold at that supply, whose last two samples must be flagged valid and agree within settled_pct. The tail
    of a supply step shrinks to about 0.6 of itself each period, so the last sample is then within about
    1.5 settled_pct of where the hold would end."""
    taken = samples(data, follow_supply=True)
    if not taken:
        raise MeasureError("ph2 never falls, so nothing is sampled")
    supplies = [at(data, "v(vdd)", time) for time, _, _ in taken]
    end = next((index for index in range(1, len(taken)) if supplies[index] < supplies[index - 1] - tolerance), len(taken))
    references = [(supply, taken[after - 2], taken[after - 1])
                  for supply, first, after in holds(supplies, tolerance) if after - first >= 2]

    def reference(supply):
        nearby = [entry for entry in references if abs(entry[0] - supply) <= tolerance]
        if not nearby:
            raise MeasureError(f"no hold of the supply at {supply:.4f} V gives a settled conversion to judge against")
        _, previous, last = nearby[-1]
        if not (previous[2] and last[2]):
            raise MeasureError(f"the hold at {supply:.4f} V does not end flagged valid, so it is no settled reference")
        if last[1] == 0:
            raise MeasureError(f"the settled output at {supply:.4f} V is zero")
        drift = abs(previous[1] / last[1] - 1) * 100
        if drift > settled_pct:
            raise MeasureError(f"the output still drifts by {drift:.4f}% at the end of the hold at {supply:.4f} V")
        return last[1], drift

    top = max(supplies[:end])
    if supplies[end - 1] < top - tolerance:
        raise MeasureError("the ramp does not end at its highest supply")
    top_output, top_drift = reference(top)
    flagged = [(taken[index][0], taken[index][1], supplies[index]) for index in range(end) if taken[index][2]]
    if not flagged:
        raise MeasureError("no sample of the ramp is flagged valid")
    ideal = 2 * column(data, "v(dcf)")[0] * at(data, "v(vexs)", flagged[0][0]) / replica_capacitance(data)
    if ideal == 0:
        raise MeasureError("the ideal output is zero, so dc or vex is missing")

    errors, shifts, gains, drifts = [], [], [], [top_drift]
    for time, vdiff, supply in flagged:
        settled, drift = reference(supply)
        drifts.append(drift)
        errors.append(abs(vdiff / settled - 1) * 100)
        gains.append((vdiff / ideal - 1) * 100)
        if supply < top - tolerance:
            shifts.append((vdiff / top_output - 1) * 100)
    wrong = sum(error > limit_pct or abs(gain) > bound_pct for error, gain in zip(errors, gains))
    figures = {"ramp_wrong_valid": wrong, "ramp_error_pct": max(errors), "ramp_gain_error_pct": furthest(gains),
               "ramp_reference_drift_pct": max(drifts), "ramp_valid_vdd_v": flagged[0][2], "ramp_valid_count": len(flagged)}
    if shifts:
        figures["ramp_top_difference_pct"] = furthest(shifts)
    return figures


def saturation_margins(data, devices, before=5e-9):
    """Smallest |vds| - |vdsat| of each group of devices a short time before the last falling edge of ph2,
    the sampling edge, where the output sits at its converted level."""
    phase = column(data, "v(ph2)")
    edges = crossings(data, "v(ph2)", (float(np.max(phase)) + float(np.min(phase))) / 2, -1)
    if not edges:
        raise MeasureError("ph2 never falls, so there is no sampling edge")
    edge = edges[-1] - before
    margins = {}
    for group, names in devices.items():
        if not names:
            raise MeasureError(f"no devices in the group {group}")
        margins[group] = min(abs(at(data, name, edge)) - abs(at(data, name.replace("[vds]", "[vdsat]"), edge))
                             for name in names)
    return margins


def report(figures):
    """Prints each figure as sign-off reads it, and fails on one that is not finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main(arguments):
    kind, path = arguments[0], os.path.join(os.environ.get("SIGNOFF_DIR", "."), arguments[1])
    data = read_ac(path) if kind == "stability" else read(path)
    numbers = {key: float(value) for key, value in (word.split("=") for word in arguments[2:])}
    if kind == "stability":
        figures = stability(data)
    elif kind == "conversion":
        figures = conversion(data, numbers["dc"], numbers["vex"], numbers["period"])
    elif kind == "offset":
        figures = offset(data, numbers["vex"])
    elif kind == "startup":
        figures = startup(data)
    elif kind == "ramp":
        figures = ramp(data)
    elif kind == "noise":
        figures = noise(data, numbers["vex"])
    elif kind == "wakeup":
        figures = wakeup(data)
    elif kind == "supplyramp":
        figures = supplyramp(data)
    else:
        raise MeasureError(f"no figures of kind {kind}")
    report(figures)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, KeyError, IndexError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
